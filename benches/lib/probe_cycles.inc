* limit-cycle probe
* Sets the constant vector period from rail_b's rising edges after the supply ramp. The probe
* grows fourfold until it holds six edges, so a fast corner stays short; period stays 0 if the
* limit cycle never starts within the 6 ms of the longest probe.
let period = 0
let t_probe = 24u
let tries = 0
while tries < 5
  let t_probe_step = t_probe / 10000
  tran $&t_probe_step $&t_probe uic
  let edge_a = 0
  let edge_b = 0
  meas tran edge_a when v(xdut.rail_b)=v(ref) rise=2 td=10u
  meas tran edge_b when v(xdut.rail_b)=v(ref) rise=6 td=10u
  if edge_b > edge_a
    let period = (edge_b - edge_a) / 4
    let tries = 5
  else
    let t_probe = t_probe * 4
    let tries = tries + 1
  end
  destroy
end
