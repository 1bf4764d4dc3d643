* follower 200 mV steps at eight phases of the limit cycle, between mid-supply -+100 mV
.include benches/lib/follower.inc
.include benches/lib/phased_step.inc
.param tlow=1 thigh=1 tramp=10u cycles=1 hold={cycles*tlow} settle={hold}
.param lift=0 base={vdd/2-0.1+lift} size=0

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let step_size = 0.2
let hold_cycles = 100
.include benches/lib/phased_run.inc
if ran = 1
  wrdata slew_phases.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
