* tristate push-pull output driver
* p and m are the restore outputs, the inverses of a and b (stage outputs above vdd/2).
* The inverter here gives a, so both stacks see a and m directly: out is pulled down when
* a = 1 and b = 0, pulled up when a = 0 and b = 1, and floats otherwise. Both stacks are
* enabled only in the rising phase (rail_b low): in the falling phase the reset devices
* return both stages together, and the few ns by which their crossings differ would
* otherwise reach out as a charge set by mismatch, not by the input.
.subckt out_driver p m rail_b out vdd vss

* a from p: its pfet is as wide as the restore output stage's, so a follows p within about
* 6 ns at tt (pulse bench); the enable inverter drives one stack gate only
xmpi a p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.08 ps=6.08
xmni a p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpe rise rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmne rise rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pull-up stack: 26 nA at ss, 0 C, 0.45 V and 396 nA at tt with out at vdd/2. L = 0.35
* spreads between corners about as the nfets do, which keeps up and down within 1.4x.
xmpu0 pe rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 ad=0.19 as=0.19 pd=1.88 ps=1.88
xmpu1 pu a pe vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.35 ad=0.13 as=0.13 pd=1.48 ps=1.48
xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=0.45 l=0.35 ad=0.13 as=0.13 pd=1.48 ps=1.48

* pull-down stack: 25 nA at ss, 0 C and 280 nA at tt with out at vdd/2; wider overshoots
* a down-step at mid-supply + 50 mV at ss, 0 C
xmnd2 out a nd vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=5.28 ps=5.28
xmnd1 nd m ne vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=5.28 ps=5.28
xmnd0 ne rise vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=8.08 ps=8.08
.ends
