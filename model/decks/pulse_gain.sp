* open-loop pulse widths at three input levels, transistors
* The runner writes stimulus.inc: vinp and vinm step through the input differences at each
* input level, hold seconds each. tcyc stays 1 s until the probe has measured the period, so
* the input holds its first level while it is probed. vout holds out at mid-supply, as in the
* pulse bench.
.param tcyc=1 tramp=10u cycles=10 segments=15 hold={cycles*tcyc}
.csparam ramp_time={tramp}
.csparam hold_cycles={cycles}
.csparam segment_count={segments}
.include stimulus.inc

* Use gear integration: the trapezoidal rule rings on the current of the held output.
.option method=gear

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* inputs through 10 kOhm, output held at mid-supply
rsp srcp inp 10k
rsm srcm inm 10k
vout out 0 pwl(0 0 {tramp} {vdd/2})
xdut inp inm out vdd 0 digota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = ramp_time + segment_count * hold_cycles * period
  * A step of period / 1000, as in the pulse bench.
  let t_step = period / 1000
  save v(srcp) v(srcm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(xdut.vsp) v(ref)
  tran $&t_step $&t_stop uic
  wrdata pulse_gain.data v(srcp) v(srcm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(xdut.vsp) v(ref)
end
.endc
