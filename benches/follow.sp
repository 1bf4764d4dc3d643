* unity follower at three input levels
* The input steps from mid-supply to mid + 50 mV and mid - 50 mV; each level is held for
* 60 limit cycles, of which the last 20 are averaged by the measurement.
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={60*tcyc}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input with 1 us edges
vin src 0 pwl(0 0 {tramp} {vdd/2}
+ {tramp+hold} {vdd/2} {tramp+hold+1u} {vdd/2+0.05}
+ {tramp+2*hold} {vdd/2+0.05} {tramp+2*hold+1u} {vdd/2-0.05}
+ {tramp+3*hold} {vdd/2-0.05})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 180 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref) i(vdd)
  tran $&t_step $&t_stop uic
  wrdata follow.data v(src) v(out) v(xdut.rail_b) v(ref) i(vdd)
end
.endc
.end
