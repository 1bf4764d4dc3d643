* tristate push-pull output driver
* p and m are the restore outputs, the inverses of a and b (stage outputs above vdd/2).
* The pull-up conducts while M has crossed (m low) and P has not, in the rising phase; the
* pull-down while P has crossed and M has not. The phase enable sits in the gates that
* decode p, so each stack has two devices only, which leaves the 0.45 V supply to the
* current-setting device. Both stacks are off in the reset phase: the reset returns both
* stages together, and the few ns by which their crossings differ would otherwise reach out
* as a charge set by mismatch, not by the input.
.subckt out_driver p m rail_b out vdd vss

* phase enable
xmpe rise rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne rise rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* up gate: low while P has not crossed in the rising phase; pfets at L = 0.5, because at
* L = 0.35 their leakage at fs, 0 C matches the nfet stack's on-current
xmpg1 up p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpg2 up rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmng1 up p ug vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
xmng2 ug rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04

* down gate: high once P has crossed in the rising phase
xmph1 dg rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmph2 dn p dg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnh1 dn p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnh2 dn rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-up: current set by xmpu1, 32 nA at ss, 0 C and 684 nA at tt with out at vdd/2;
* xmpu2 at L = 0.5 leaks 12 nA/um into out when off at ff, 70 C, against 65 nA/um at L = 0.35
xmpu1 pu up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down: current set by xmnd1, 58 nA at ss, 0 C and 637 nA at tt with out at vdd/2; wider
* gains slew but overshoots the 10 mV steps at mid-supply + 50 mV at ss, 0 C (W = 4: 144 %)
xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmnd2 out m nd vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
.ends
