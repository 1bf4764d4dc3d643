* follower held at mid-supply, supply current split by block
* The runner writes split.spice: the core with each block's supply terminals on a net of its own,
* vdd_NAME, brought out as a port and fed from vdd through a 0 V ammeter here.
.param tcyc=10u tramp=10u
.include split.spice

* supply ramp and reference
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vref ref 0 {vdd/2}

* input held at mid-supply through 10 kOhm, follower into 10 pF
vin src 0 pwl(0 0 {tramp} {vdd/2})
rs src inp 10k
xdut inp out out vdd 0 $SHARE_NETS digota
cl out 0 10p

* block supply ammeters
$AMMETERS

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include $ROOT/benches/lib/probe_cycles.inc
if period > 0
  let t_stop = 10e-6 + 200 * period
  let t_step = period / 200
  save v(src) v(out) v(xdut.rail_b) v(ref) i(vdd) i(vin) $SHARE_CURRENTS
  tran $&t_step $&t_stop uic
  wrdata idd.data v(src) v(out) v(xdut.rail_b) v(ref) i(vdd) i(vin) $SHARE_CURRENTS
end
.endc
