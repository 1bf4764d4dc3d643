* tristate push-pull output driver
* p and m are the restore outputs, the inverses of a and b (stage outputs above vdd/2).
* The one inverter here gives a, so both stacks see a and m directly: out is pulled down when
* a = 1 and b = 0, pulled up when a = 0 and b = 1, and floats otherwise.
.subckt out_driver p m out vdd vss

* a from p
xmpi a p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmni a p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pull-up stack: about 45 nA at ss_cold with out at vdd/2 + 100 mV
xmpu1 pu a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* pull-down stack: the same current at out = vdd/2 - 100 mV
xmnd2 out a nd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd1 nd m vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
