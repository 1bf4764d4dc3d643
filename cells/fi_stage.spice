* floating-inverter input stage
* Inverts: out falls as in rises. Both sources sit on the shared floating rails vsp and vsn,
* so the rail driver is the tail of the pair that the two stages form. rst is rail_b, high in
* the reset phase: the reset device then returns out to vss at full gate drive, because the
* lvt nfet at |Vgs| near vdd/2 is far too weak to end that phase by itself (about 30 pA/um at
* ss, 0 C, 0.45 V).
.subckt fi_stage in out vsp vsn rst vdd vss

* signal device as four 3 um fingers, written as drawn so that the schematic simulates in the
* layout's model bin; WL = 6 um2 for matching (A_VT 10.9 mV um). L = 0.5 leaves enough Vsg
* above the input at ff, 70 C for the stage outputs to pass the restore trip before the tail
* regime ends; longer drops ss, 0 C, mid-supply + 50 mV further out of that regime.
xmpa out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpb out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpc out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpd out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* lower half of the inverter, on the floating rail vsn; minimum size, it carries no signal
xmn out in vsn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset device: about 23 nA at ss, 0 C, 0.45 V, 0.5 us for the output node
xmr out rst vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
