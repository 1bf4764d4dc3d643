* periods at both levels of a phased-step bench, then its run
* The deck sets the vectors step_size, in V, and hold_cycles, the cycles that each level holds
* after a start of as many; this sets the params size and cycles, the deck's lift (added to its
* base) and tlow and thigh of phased_step.inc. The
* periods come from runs with no step armed, at the lower level and lifted by one step; ran
* stays 0 if either limit cycle is not found.
alterparam size = $&step_size
alterparam cycles = $&hold_cycles
let lifted = 0
let periods = vector(2) * 0
while lifted < 2
  let lift = step_size * lifted
  alterparam lift = $&lift
  alterparam tlow = 1
  alterparam thigh = 1
  reset
.include benches/lib/probe_cycles.inc
.include benches/lib/probe_settled.inc
  let periods[lifted] = period
  let lifted = lifted + 1
end

let ran = 0
if periods[0] > 0 and periods[1] > 0
  let t_low = periods[0]
  let t_high = periods[1]
  alterparam lift = 0
  alterparam tlow = $&t_low
  alterparam thigh = $&t_high
  reset
  let t_stop = 10e-6 + 17 * hold_cycles * t_low + 2 * t_high
  let t_step = t_low / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  let ran = 1
end
