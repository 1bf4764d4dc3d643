* follower 200 mV step
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={100*tcyc} start={tramp+hold} swing=0.1
.param mid={vdd/2}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input with 1 us edges
vin src 0 pwl(0 0 {tramp} {mid}
+ {start+hold} {mid} {start+hold+1u} {mid-swing}
+ {start+2*hold} {mid-swing} {start+2*hold+1u} {mid+swing}
+ {start+3*hold} {mid+swing} {start+3*hold+1u} {mid-swing}
+ {start+4*hold} {mid-swing})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 5 * 100 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata slew.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
