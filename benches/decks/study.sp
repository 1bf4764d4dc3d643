* open-loop pulse charge against input difference at one input level
* The runner writes stimulus.inc: vinp and vinm step through the input differences around the
* level, hold seconds each. tcyc stays 1 s until the probe has measured the period at the
* level, so the input holds its first difference while it is probed. vout holds out at the level.
.param tcyc=1 tramp=10u cycles=10 segments=17 level=0 hold={cycles*tcyc}
.csparam ramp_time={tramp}
.csparam hold_cycles={cycles}
.csparam segment_count={segments}
.include stimulus.inc

* Use gear integration: the trapezoidal rule rings on the current of the held output.
.option method=gear

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* inputs through 10 kOhm, output held at the level
rsp srcp inp 10k
rsm srcm inm 10k
vout out 0 pwl(0 0 {tramp} {vdd/2+level})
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
  save v(srcp) v(srcm) v(xdut.fp) v(xdut.fm) v(xdut.p) v(xdut.m) v(xdut.rail_b) $STUDY_RAILS v(ref) v(vdd) i(vout)
  tran $&t_step $&t_stop uic
  wrdata study.data v(srcp) v(srcm) v(xdut.fp) v(xdut.fm) v(xdut.p) v(xdut.m) v(xdut.rail_b) $STUDY_RAILS v(ref) v(vdd) i(vout)
end
.endc
