* follower start-up from a supply ramp
.include benches/lib/follower.inc
.param tramp=10u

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

* run 150 cycles once started, else the longest probe again
* A sample that never starts still writes its waveform, so the
* measurement can print start_ok = 0 rather than nothing.
if period > 0
  let t_stop = 10e-6 + 150 * period
  let t_step = period / 200
else
  let t_stop = t_probe / 4
  let t_step = 1e-7
end
save v(src) v(out) v(xdut.rail_b) v(ref)
tran $&t_step $&t_stop uic
wrdata startup.data v(src) v(out) v(xdut.rail_b) v(ref)
.endc
.end
