* follower THD, 100 mVpp at 100 Hz around mid-supply
.include benches/lib/follower.inc
.param tcyc=10u tramp=10u hold={60*tcyc} start={tramp+hold}
.param mid={vdd/2}

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input held at mid-supply, then the sine from its zero crossing
vin src 0 sin({mid} 0.05 100 {start})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/lib/probe_cycles.inc
if period > 0
  alterparam tcyc = $&period
  reset
  let t_stop = 10e-6 + 60 * period + 12.5e-3
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref)
  tran $&t_step $&t_stop uic
  wrdata thd.data v(src) v(out) v(xdut.rail_b) v(ref)
end
.endc
.end
