* follower 10 mV steps at eight phases of the limit cycle, at mid-supply and mid-supply +-50 mV
* Each level runs from its own supply ramp and writes its own file.
.include benches/lib/follower.inc
.include benches/lib/phased_step.inc
.param tlow=1 thigh=1 tramp=10u cycles=1 hold={cycles*tlow} settle={hold}
.param shift=0 lift=0 base={vdd/2+shift+lift} size=0

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose shifts values -0.05 0 0.05
let index = 0
while index < 3
  let shift = shifts[index]
  alterparam shift = $&shift

  let step_size = 0.01
  let hold_cycles = 80
.include benches/lib/phased_run.inc
  if ran = 1
    if index = 0
      set level = m50
    end
    if index = 1
      set level = mid
    end
    if index = 2
      set level = p50
    end
    wrdata bw_phases_{$level}.data v(src) v(out) v(xdut.rail_b) v(ref)
    destroy
  end
  let index = index + 1
end
.endc
.end
