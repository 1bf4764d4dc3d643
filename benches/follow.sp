* unity follower at three input levels
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={100*tcyc}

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
  let t_stop = 10e-6 + 300 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref) i(vdd)
  tran $&t_step $&t_stop uic
  wrdata follow.data v(src) v(out) v(xdut.rail_b) v(ref) i(vdd)
end
.endc
.end
