* out_driver DC output current in every gate state
.csparam supply={vdd}

* supply and output level
vdd vdd 0 {vdd}
vout outn 0 {vdd/2}
vhigh high 0 {vdd}

* up pulse: M crossed (m low), P not (p high), rising phase (rail_b low)
vup outn out_up 0
xup high 0 0 out_up vdd 0 out_driver

* down pulse: P crossed, M not
vdown outn out_down 0
xdown 0 high 0 out_down vdd 0 out_driver

* idle before either crossing, after both, and in the reset phase
vwait outn out_wait 0
xwait high high 0 out_wait vdd 0 out_driver
vdone outn out_done 0
xdone 0 0 0 out_done vdd 0 out_driver
vreset outn out_reset 0
xreset high high high out_reset vdd 0 out_driver

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vout 0 $&supply 5m
wrdata driver_dc.data v(outn) i(vup) i(vdown) i(vwait) i(vdone) i(vreset)
.endc
