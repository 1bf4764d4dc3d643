* floating-inverter DIGOTA
* fi_stage inverts, restore_inv inverts (three stages): p = not a, m = not b. The look-up ends the
* rising phase once both restore outputs have fallen, and the reset phase once both have risen
* again; the full-drive reset clears both stages between the two, so no lead carries over.
.subckt digota inp inm out vdd vss

* input stages on the shared floating rails
xfp inp fp vsp vsn rail_b vdd vss fi_stage
xfm inm fm vsp vsn rail_b vdd vss fi_stage

* crossing detectors
xrp fp p vdd vss restore_inv
xrm fm m vdd vss restore_inv

* common-mode loop
xlut p m rail_b vdd vss cm_lut
xrail rail_b vsp vsn vdd vss rail_driver

* output
xout p m rail_b out vdd vss out_driver
.ends
