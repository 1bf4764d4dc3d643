* input pair and restore_inv noise at their operating points
* The pair: both stage outputs held at the restore trip, the shared rail set by the rail pfet as
* in the rising phase; hdiff gives 1 V per nA of the difference of the two stage currents.
.param vin_level={vdd/2} trip={vdd/2} trip_first={vdd/2} fstop=1e9
.csparam f_stop={fstop}

* supply and inputs
vdd vdd 0 {vdd}
vinp inp 0 dc {vin_level} ac 1
vinm inm 0 {vin_level}

* the pair on its tail
vtrip hold 0 {trip}
vsensep hold fp 0
vsensem hold fm 0
xp inp fp vsp vsn 0 vdd 0 fi_stage
xm inm fm vsp vsn 0 vdd 0 fi_stage
xtail 0 vsp vsn vdd 0 rail_driver
hp diff mid vsensep 1e9
hm mid 0 vsensem -1e9

* the restore chain's threshold stage at its own trip; the stages after it add noise divided by
* its gain, and the whole chain's gain is too high for a DC operating point to sit on its slope
vr rin 0 dc {trip_first} ac 1
xr rin p vdd 0 restore_inv

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vsp) i(vsensep) i(vsensem)
noise v(diff) vinp dec 10 1 $&f_stop
setplot noise1
wrdata noise_pair.data inoise_spectrum onoise_spectrum
noise v(xr.n1) vr dec 10 1 $&f_stop
setplot noise3
wrdata noise_restore.data inoise_spectrum onoise_spectrum
.endc
