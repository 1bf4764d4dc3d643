* follower 10 mV steps
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={100*tcyc} start={tramp+hold} step=0.01 high=0.05
.param mid={vdd/2}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input with 1 us edges
vin src 0 pwl(0 0 {tramp} {mid}
+ {start+hold} {mid} {start+hold+1u} {mid+step}
+ {start+2*hold} {mid+step} {start+2*hold+1u} {mid}
+ {start+3*hold} {mid} {start+3*hold+1u} {mid+high}
+ {start+4*hold} {mid+high} {start+4*hold+1u} {mid+high+step}
+ {start+5*hold} {mid+high+step} {start+5*hold+1u} {mid+high}
+ {start+6*hold} {mid+high} {start+6*hold+1u} {mid-high}
+ {start+7*hold} {mid-high} {start+7*hold+1u} {mid-high+step}
+ {start+8*hold} {mid-high+step} {start+8*hold+1u} {mid-high}
+ {start+9*hold} {mid-high})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 10 * 100 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata step.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
