* restore, look-up and output driver: phase delays and charge per pulse
* The runner writes stimulus.inc: vfp and vfm ramp the stage outputs up at the rising phase's
* slope at the restore trip, offset by each pulse width in turn, then down at the reset's slope.
* The runner includes the drawn core's wiring, written onto these nodes and the blocks' own.
.param tstop=1m tmax=1n
.csparam t_stop={tstop}
.csparam t_max={tmax}
.include stimulus.inc

* supply
vdd vdd 0 {vdd}

* the blocks between the stage outputs and out, loaded as in digota
xrp fp p vdd 0 restore_inv
xrm fm m vdd 0 restore_inv
xlut p m rail_b vdd 0 cm_lut
xrail rail_b vsp vsn vdd 0 rail_driver
xout p m rail_b out vdd 0 out_driver

* rails held at their rising-phase levels; out held at mid-supply, its current the charge
vsp vsp 0 {vdd}
vsn vsn 0 0
vout out 0 {vdd/2}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fp) v(fm) v(xrp.n1) v(xrm.n1) v(p) v(m) v(rail_b) i(vout)
tran $&t_max $&t_stop 0 $&t_max uic
wrdata phase_chain.data v(fp) v(fm) v(xrp.n1) v(xrm.n1) v(p) v(m) v(rail_b) i(vout)
.endc
