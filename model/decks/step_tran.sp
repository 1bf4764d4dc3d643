* follower 10 mV step at mid-supply, transistors
* The step bench's up-step at mid-supply alone: the probe sizes the run in limit cycles.
.param tcyc=10u tramp=10u hold={60*tcyc} start={tramp+hold} step=0.01
.param mid={vdd/2}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* unity follower into 10 pF, input with a 1 us edge through 10 kOhm
vin src 0 pwl(0 0 {tramp} {mid} {start} {mid} {start+1u} {mid+step} {start+2*hold} {mid+step})
rs src inp 10k
xdut inp out out vdd 0 digota
cl out 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 2 * 60 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata step_tran.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
