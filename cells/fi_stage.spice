* floating-inverter input stage
* Inverts: out falls as in rises. Both sources sit on the shared floating rails vsp and vsn,
* so the rail driver is the tail of the pair that the two stages form.
.subckt fi_stage in out vsp vsn vdd vss

* rising phase pair: strong lvt pfet, WL = 8 um2 for matching (A_VT 10.9 mV um)
xmp out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* falling phase pair: L = 0.5 is the strongest lvt nfet bin in weak inversion,
* WL = 2 um2 for matching (A_VT 5.5 mV um)
xmn out in vsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
