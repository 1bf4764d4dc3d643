* common-mode look-up: static C-element
* Inverting: rail_b falls (set, rail pfet on) when sp and sm are both high, that is when both
* restore outputs say their stage is back below the trip, and rises (reset, rail nfet on) when
* both are low, once both stages have crossed. It holds otherwise.
* The internal node c is the true C-element output; it gates the hold paths, so no keeper fights
* the stacks.
.subckt cm_lut sp sm rail_b vdd vss

* set and reset stacks: nfets at W = 2 so that at ss, 0 C the set stack moves rail_b within
* 1 us (lut bench: 0.88 us). Every pfet here is L = 0.5: at L = 0.35 the off pfets leak as
* much at fs, 0 C as the nfet stacks conduct (lut bench: 4 errors at fs); the reset pfets
* are W = 1.2 so that at sf, 0 C rail_b still rises within 2.2 us.
xmpa1 pu1 sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
xmpb1 rail_b sm pu1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
xmna1 pd1 sp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb1 rail_b sm pd1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold high while either input is low, sized as the stacks
xmpa2 pu2 sp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpb2 pu2 sm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpc rail_b c pu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold low while either input is high, sized as the stacks
xmna2 pd2 sp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb2 pd2 sm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc rail_b c pd2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* true output for the hold paths, loaded only by two gates
xmpi c rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmni c rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
