* tristate push-pull output driver
* p and m are the restore outputs, the inverses of a and b (stage outputs above vdd/2).
* The inverter here gives a, so both stacks see a and m directly: out is pulled down when
* a = 1 and b = 0, pulled up when a = 0 and b = 1, and floats otherwise. Both stacks are
* enabled only in the rising phase (rail_b low): in the falling phase the reset devices
* return both stages together, and the few ns by which their crossings differ would
* otherwise reach out as a charge set by mismatch, not by the input.
.subckt out_driver p m rail_b out vdd vss

* a from p, and the rising-phase enable
xmpi a p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.08 ps=6.08
xmni a p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpe rise rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmne rise rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up stack: about 45 nA at ss, 0 C, 0.45 V with out at vdd/2 + 100 mV
xmpu0 pe rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpu1 pu a pe vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pull-down stack: the same current at out = vdd/2 - 100 mV
xmnd2 out a nd vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmnd1 nd m ne vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
xmnd0 ne rise vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
