* tristate push-pull output driver
* p and m are the restore outputs, the inverses of a and b (stage outputs above vdd/2).
* The inverter here gives a, so both stacks see a and m directly: out is pulled down when
* a = 1 and b = 0, pulled up when a = 0 and b = 1, and floats otherwise. Both stacks are
* enabled only in the rising phase (rail_b low): in the falling phase the reset devices
* return both stages together, and the few ns by which their crossings differ would
* otherwise reach out as a charge set by mismatch, not by the input.
.subckt out_driver p m rail_b out vdd vss

* a from p, and the rising-phase enable
xmpi a p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmni a p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpe rise rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmne rise rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-up stack: about 45 nA at ss, 0 C, 0.45 V with out at vdd/2 + 100 mV
xmpu0 pe rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpu1 pu a pe vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-down stack: the same current at out = vdd/2 - 100 mV
xmnd2 out a nd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnd1 nd m ne vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnd0 ne rise vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends
