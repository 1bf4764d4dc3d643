* common-mode look-up logic
.include cells/cm_lut.spice
.include cells/rail_driver.spice
.include cells/fi_stage.spice
.include cells/restore_inv.spice
.include cells/out_driver.spice
.param tramp=10u hold=20u
.csparam t_stop={tramp+nstates*hold}

* supply ramp and mid-supply
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vmid mid_src 0 pwl(0 0 {tramp} {vdd/2})
rmid mid_src mid 10k

* inputs through 10 kOhm with 1 us edges, as the restore stages drive them: the states (sp sm)
* of tests/cases/lut_vectors.txt, one a hold, which the SystemVerilog bench reads too
.include benches/lib/lut_sources.inc
rsp src_p sp 10k
rsm src_m sm 10k

* look-up, its rail driver, and the output driver that shares its inputs and rail_b
xlut sp sm rail_b vdd 0 cm_lut
xrail rail_b vsp vsn vdd 0 rail_driver
xout sp sm rail_b out vdd 0 out_driver
vout out 0 pwl(0 0 {tramp} {vdd/2})

* floating rails loaded by both input stages, held at mid-supply, and their next stages
xfp mid fp vsp vsn rail_b vdd 0 fi_stage
xfm mid fm vsp vsn rail_b vdd 0 fi_stage
xrp fp p vdd 0 restore_inv
xrm fm m vdd 0 restore_inv

* estimated wire loads
cw_fp fp 0 1f
cw_fm fm 0 1f
cw_vsp vsp 0 2f
cw_vsn vsn 0 2f
cw_rail rail_b 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src_p) v(src_m) v(rail_b) v(vdd)
tran 10n $&t_stop uic
wrdata lut.data v(src_p) v(src_m) v(rail_b) v(vdd)
.endc
.end
