* floating-inverter DIGOTA
* fi_stage inverts, restore_inv inverts (three stages), rail_sense inverts: p = not a, m = not b,
* sp and sm are high once their stage has reached vss.
.subckt digota inp inm out vdd vss

* input stages on the shared floating rails
xfp inp fp vsp vsn rail_b vdd vss fi_stage
xfm inm fm vsp vsn rail_b vdd vss fi_stage

* crossing detectors
xrp fp p vdd vss restore_inv
xrm fm m vdd vss restore_inv
xsp fp sp vdd vss rail_sense
xsm fm sm vdd vss rail_sense

* common-mode loop
xlut sp sm rail_b vdd vss cm_lut
xrail rail_b vsp vsn vdd vss rail_driver

* output
xout p m rail_b out vdd vss out_driver
.ends
