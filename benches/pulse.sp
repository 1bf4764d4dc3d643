* open-loop output pulses
.include cells/digota.spice
* tcyc stays 1 s until the probe has measured the period, so the input holds at zero while
* it is probed. vout holds out at mid-supply and its current is the charge of each pulse.
.param tcyc=1 tramp=10u hold={1u+12*tcyc}
.param tgrow={tramp+12*tcyc} tsweep={tgrow+1u+23*tcyc}

* Use gear integration: the trapezoidal rule rings on the current of the held output.
.option method=gear

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* differential input levels in mV, half on each side
.param dg=2 d1=-2 d2=1 d3=-1 d4=5 d5=-5 d6=10 d7=-10 d8=20 d9=-20 d10=50 d11=-50 d12=100 d13=-100
.param h0={vdd/2} h1=0.5m
vinp srcp 0 pwl(0 0 {tramp} {h0} {tgrow} {h0} {tgrow+1u} {h0+dg*h1}
+ {tsweep} {h0+dg*h1} {tsweep+1u} {h0+d1*h1}
+ {tsweep+1*hold} {h0+d1*h1} {tsweep+1*hold+1u} {h0+d2*h1}
+ {tsweep+2*hold} {h0+d2*h1} {tsweep+2*hold+1u} {h0+d3*h1}
+ {tsweep+3*hold} {h0+d3*h1} {tsweep+3*hold+1u} {h0+d4*h1}
+ {tsweep+4*hold} {h0+d4*h1} {tsweep+4*hold+1u} {h0+d5*h1}
+ {tsweep+5*hold} {h0+d5*h1} {tsweep+5*hold+1u} {h0+d6*h1}
+ {tsweep+6*hold} {h0+d6*h1} {tsweep+6*hold+1u} {h0+d7*h1}
+ {tsweep+7*hold} {h0+d7*h1} {tsweep+7*hold+1u} {h0+d8*h1}
+ {tsweep+8*hold} {h0+d8*h1} {tsweep+8*hold+1u} {h0+d9*h1}
+ {tsweep+9*hold} {h0+d9*h1} {tsweep+9*hold+1u} {h0+d10*h1}
+ {tsweep+10*hold} {h0+d10*h1} {tsweep+10*hold+1u} {h0+d11*h1}
+ {tsweep+11*hold} {h0+d11*h1} {tsweep+11*hold+1u} {h0+d12*h1}
+ {tsweep+12*hold} {h0+d12*h1} {tsweep+12*hold+1u} {h0+d13*h1})
vinm srcm 0 pwl(0 0 {tramp} {h0} {tgrow} {h0} {tgrow+1u} {h0-dg*h1}
+ {tsweep} {h0-dg*h1} {tsweep+1u} {h0-d1*h1}
+ {tsweep+1*hold} {h0-d1*h1} {tsweep+1*hold+1u} {h0-d2*h1}
+ {tsweep+2*hold} {h0-d2*h1} {tsweep+2*hold+1u} {h0-d3*h1}
+ {tsweep+3*hold} {h0-d3*h1} {tsweep+3*hold+1u} {h0-d4*h1}
+ {tsweep+4*hold} {h0-d4*h1} {tsweep+4*hold+1u} {h0-d5*h1}
+ {tsweep+5*hold} {h0-d5*h1} {tsweep+5*hold+1u} {h0-d6*h1}
+ {tsweep+6*hold} {h0-d6*h1} {tsweep+6*hold+1u} {h0-d7*h1}
+ {tsweep+7*hold} {h0-d7*h1} {tsweep+7*hold+1u} {h0-d8*h1}
+ {tsweep+8*hold} {h0-d8*h1} {tsweep+8*hold+1u} {h0-d9*h1}
+ {tsweep+9*hold} {h0-d9*h1} {tsweep+9*hold+1u} {h0-d10*h1}
+ {tsweep+10*hold} {h0-d10*h1} {tsweep+10*hold+1u} {h0-d11*h1}
+ {tsweep+11*hold} {h0-d11*h1} {tsweep+11*hold+1u} {h0-d12*h1}
+ {tsweep+12*hold} {h0-d12*h1} {tsweep+12*hold+1u} {h0-d13*h1})
rsp srcp inp 10k
rsm srcm inm 10k

* output held at mid-supply, ramped with the supply
vout out 0 pwl(0 0 {tramp} {vdd/2})
xdut inp inm out vdd 0 digota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 24e-6 + (12 + 23 + 13 * 12) * period
  * Limit the step to period / 1000: the charge of a pulse of 1 % of the period then agrees
  * with a run at half the step to 0.5 %.
  let t_step = period / 1000
  save v(srcp) v(srcm) v(xdut.fp) v(xdut.fm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(ref) i(vout)
  tran $&t_step $&t_stop uic
  wrdata pulse.data v(srcp) v(srcm) v(xdut.fp) v(xdut.fm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(ref) i(vout)
end
.endc
.end
