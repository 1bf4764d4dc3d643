* restore_inv DC transfer
.csparam supply={vdd}

* supply and input
vdd vdd 0 {vdd}
vin in 0 0

* loaded as p is in digota: out_driver's p input and cm_lut's set input
xdut in p vdd 0 restore_inv
xlut p m rail_b vdd 0 cm_lut
xout p m rail_b out vdd 0 out_driver
vm m 0 {vdd}
vout out 0 {vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0 $&supply 0.25m
wrdata restore_dc.data v(in) v(p) v(xdut.n1)
.endc
