* follower input range, 0.1 to 0.9 vdd
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={150*tcyc} start={tramp+hold}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* start-up at mid-supply, then nine levels upward with 1 us edges
vin src 0 pwl(0 0 {tramp} {vdd/2} {start} {vdd/2}
+ {start+1u} {0.1*vdd} {start+hold} {0.1*vdd} {start+hold+1u} {0.2*vdd}
+ {start+2*hold} {0.2*vdd} {start+2*hold+1u} {0.3*vdd} {start+3*hold} {0.3*vdd} {start+3*hold+1u} {0.4*vdd}
+ {start+4*hold} {0.4*vdd} {start+4*hold+1u} {0.5*vdd} {start+5*hold} {0.5*vdd} {start+5*hold+1u} {0.6*vdd}
+ {start+6*hold} {0.6*vdd} {start+6*hold+1u} {0.7*vdd} {start+7*hold} {0.7*vdd} {start+7*hold+1u} {0.8*vdd}
+ {start+8*hold} {0.8*vdd} {start+8*hold+1u} {0.9*vdd} {start+9*hold} {0.9*vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 10 * 150 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata range.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
