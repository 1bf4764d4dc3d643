* floating-rail drivers
* One gate signal: rail_b low drives vsp to vdd, rail_b high drives vsn to vss; the other rail
* floats. The pfet is long and weak so that, at full gate swing, it sets the tail current that
* the two floating-inverter stages share in the rising phase.
.subckt rail_driver rail_b vsp vsn vdd vss

* pfet tail of the rising phase: 2 nA at ss, 0 C and 57 nA at tt
xmp vsp rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet rail of the reset phase: it only holds vsn at vss while the reset devices work,
* so it is long and narrow to load rail_b lightly
xmn vsn rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
