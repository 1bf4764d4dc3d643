* follower 10 mV steps at mid-supply + 50 mV, each at another phase of the limit cycle
* Each level holds 100.3 limit cycles, so the eight steps start 0.3 of a cycle apart: the
* overshoot of a sampled loop depends on where in its cycle a step arrives.
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={100.3*tcyc} start={tramp+hold}
.param lo={vdd/2+0.05} hi={vdd/2+0.06}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input with 1 us edges, four up-steps and four down-steps
vin src 0 pwl(0 0 {tramp} {lo}
+ {start+hold} {lo} {start+hold+1u} {hi} {start+2*hold} {hi} {start+2*hold+1u} {lo}
+ {start+3*hold} {lo} {start+3*hold+1u} {hi} {start+4*hold} {hi} {start+4*hold+1u} {lo}
+ {start+5*hold} {lo} {start+5*hold+1u} {hi} {start+6*hold} {hi} {start+6*hold+1u} {lo}
+ {start+7*hold} {lo} {start+7*hold+1u} {hi} {start+8*hold} {hi} {start+8*hold+1u} {lo}
+ {start+9*hold} {lo})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 10 * 100.3 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata step_phases.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
