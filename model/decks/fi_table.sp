* fi_stage and rail_driver DC tables
* The runner sets vin_lo, vin_step, vin_count, the rail and output steps and the lowest output. The stage
* terminals each have a sense source; vsn sits at vss, so the table's stage current is the
* pfets' current less that of the nfet at its largest.
.param vin_lo={vdd/2} vin_step=10m vin_count=1 rail_step=5m out_step=10m out_low=0
.csparam supply={vdd}
.csparam vlo={vin_lo}
.csparam vstep={vin_step}
.csparam count={vin_count}
.csparam rstep={rail_step}
.csparam ostep={out_step}
.csparam olow={out_low}

* supply and swept levels
vdd vdd 0 {vdd}
vin in 0 {vin_lo}
vrail rail 0 {vdd/2}
vout outn 0 0

* rising phase: reset device off
vrise_out outn out_r 0
vrise_rail rail rail_r 0
xrise in out_r rail_r 0 0 vdd 0 fi_stage

* reset phase: reset device on
vreset_out outn out_s 0
vreset_rail rail rail_s 0
xreset in out_s rail_s 0 vdd vdd 0 fi_stage

* tail: rail pfet on in the rising phase, off in the reset phase
vtail_on rail rail_t 0
xtail_on 0 rail_t vsn_t vdd 0 rail_driver
vtail_off rail rail_o 0
xtail_off vdd rail_o vsn_o vdd 0 rail_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let k = 0
while k < count
  let level = vlo + k * vstep
  alter vin dc = $&level
  dc vrail 0 $&supply $&rstep vout $&olow $&supply $&ostep
  let vin_level = 0 * v(rail) + level
  wrdata fi_table.data vin_level v(rail) v(outn) i(vrise_out) i(vrise_rail) i(vreset_out) i(vreset_rail) i(vtail_on) i(vtail_off)
  destroy
  let k = k + 1
end
.endc
