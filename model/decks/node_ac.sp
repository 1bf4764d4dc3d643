* stage output and rail node capacitance at the rising-phase operating point
* Each node is held at its level through a 1 MH inductor, so at 1 MHz it sees only its AC
* current source. The runner sets the levels and any devices that the drawn core adds. The
* restore threshold stages' nodes are held by sources: the law carries them as nodes of their
* own, coupled to the stage outputs.
.param vin_level={vdd/2} vout_level={vdd/2} vrail_level={vdd} vnode_level={vdd/2} fstart=1e6
.csparam fstart_cs={fstart}

* supply, inputs, gates
vdd vdd 0 {vdd}
vin in 0 {vin_level}

* copy A: AC current into the P stage output
vfa fa_b 0 {vout_level}
lfa fa_b fa 1e6
vma ma_b 0 {vout_level}
lma ma_b ma 1e6
vra ra_b 0 {vrail_level}
lra ra_b ra 1e6
xpa in fa ra na 0 vdd 0 fi_stage
xma in ma ra na 0 vdd 0 fi_stage
xrpa fa pa vdd 0 npa restore_probe
xrma ma mma vdd 0 nma restore_probe
vnpa npa 0 {vnode_level}
vnma nma 0 {vnode_level}
xta 0 ra na vdd 0 rail_driver
ifa 0 fa dc 0 ac 1

* copy B: AC current into the shared rail
vfb fb_b 0 {vout_level}
lfb fb_b fb 1e6
vmb mb_b 0 {vout_level}
lmb mb_b mb 1e6
vrb rb_b 0 {vrail_level}
lrb rb_b rb 1e6
xpb in fb rb nb 0 vdd 0 fi_stage
xmb in mb rb nb 0 vdd 0 fi_stage
xrpb fb pb vdd 0 npb restore_probe
xrmb mb mmb vdd 0 nmb restore_probe
vnpb npb 0 {vnode_level}
vnmb nmb 0 {vnode_level}
xtb 0 rb nb vdd 0 rail_driver
irb 0 rb dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 $&fstart_cs $&fstart_cs
let c_stage = real(imag(1 / v(fa)) / (2 * pi * frequency))
let c_rail = real(imag(1 / v(rb)) / (2 * pi * frequency))
print c_stage c_rail
wrdata node_ac.data c_stage c_rail
.endc
