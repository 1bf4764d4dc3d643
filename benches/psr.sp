* follower supply step from 0.45 V to 0.55 V
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u tstep={10u+80*tcyc}

* supply ramp, then a 1 us step
vdd vdd 0 pwl(0 0 {tramp} 0.45 {tstep} 0.45 {tstep+1u} 0.55)

* reference at half the supply
rtop vdd ref 1g
rbottom ref 0 1g

* input held at 0.25 V
vin src 0 pwl(0 0 {tramp} 0.25)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 160 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref) v(vdd)
  tran $&t_step $&t_stop uic
  wrdata psr.data v(src) v(out) v(xdut.rail_b) v(ref) v(vdd)
end
.endc
.end
