* follower held at mid-supply
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input held at mid-supply
vin src 0 pwl(0 0 {tramp} {vdd/2})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  let t_stop = 10e-6 + 200 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref) i(vdd) i(vin)
  tran $&t_step $&t_stop uic
  wrdata held.data v(src) v(out) v(xdut.rail_b) v(ref) i(vdd) i(vin)
end
.endc
.end
