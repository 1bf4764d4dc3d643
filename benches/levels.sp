* unity follower held at five levels over the rated input window
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={200*tcyc}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* mid-supply, then +50, +100, -50 and -100 mV with 1 us edges
vin src 0 pwl(0 0 {tramp} {vdd/2}
+ {tramp+hold} {vdd/2} {tramp+hold+1u} {vdd/2+0.05}
+ {tramp+2*hold} {vdd/2+0.05} {tramp+2*hold+1u} {vdd/2+0.1}
+ {tramp+3*hold} {vdd/2+0.1} {tramp+3*hold+1u} {vdd/2-0.05}
+ {tramp+4*hold} {vdd/2-0.05} {tramp+4*hold+1u} {vdd/2-0.1}
+ {tramp+5*hold} {vdd/2-0.1})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  * The cycle at mid-supply + 100 mV is up to three times that at mid-supply (ss, 0 C), so
  * each level holds 200 cycles of mid-supply: some 60 of its own at worst.
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 5 * 200 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata levels.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
