* settled limit-cycle probe
* Refines period, from probe_cycles.inc, over 12 cycles once the follower has settled at its input
* (cycles 25 to 37 after the supply ramp); period becomes 0 if they are not found.
if period > 0
  let t_probe = 10e-6 + 45 * period
  let t_probe_step = period / 100
  tran $&t_probe_step $&t_probe uic
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(xdut.rail_b)=v(ref) rise=25 td=10u
  meas tran edge_b when v(xdut.rail_b)=v(ref) rise=37 td=10u
  if edge_b > edge_a
    let period = (edge_b - edge_a) / 12
  else
    let period = 0
  end
  destroy
end
