* charge that the rail_b edges put on the rail and the stage outputs
* The rail and both stage outputs are held by sources; rail_b falls at fall_at (start of a
* rising phase, outputs at vss) and rises at rise_at (start of a reset, outputs at out_level).
* Each charge is the integral of a holding source's current over its edge's window, less the
* currents that flow before and after it.
.param rail_level={vdd} out_level={vdd/2} tedge=1n fall_at=20n rise_at=60n window=5n
.csparam t_fall={fall_at}
.csparam t_rise={rise_at}
.csparam t_window={window}

* supply, inputs at mid-supply, rail_b edges
vdd vdd 0 {vdd}
vin in 0 {vdd/2}
vb rail_b 0 pwl(0 {vdd} {fall_at} {vdd} {fall_at+tedge} 0 {rise_at} 0 {rise_at+tedge} {vdd})

* held nodes; the outputs move from vss to out_level between the edges
vsp vsp 0 {rail_level}
vsn vsn 0 0
vfp fp 0 pwl(0 0 {(fall_at+rise_at)/2} 0 {(fall_at+rise_at)/2+5n} {out_level})
vfm fm 0 pwl(0 0 {(fall_at+rise_at)/2} 0 {(fall_at+rise_at)/2+5n} {out_level})

* the blocks on the rail and the stage outputs, as in digota
xp in fp vsp vsn rail_b vdd 0 fi_stage
xm in fm vsp vsn rail_b vdd 0 fi_stage
xrail rail_b vsp vsn vdd 0 rail_driver
xrp fp p vdd 0 restore_inv
xrm fm m vdd 0 restore_inv

.option reltol=1e-5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.01n 80n 0 0.01n
wrdata rail_edge.data i(vsp) i(vfp) i(vfm)
.endc
