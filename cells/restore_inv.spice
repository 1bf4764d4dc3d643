* threshold-restoring inverter chain
* Three inversions, so out is the inverse of in. The first stage sets the vdd/2 threshold and
* loads the stage output lightly; the last one swings the output driver gates fast.
.subckt restore_inv in out vdd vss

* threshold stage: the lvt pfet is far stronger than the nfet in weak inversion,
* so it is long to bring the trip point near vdd/2. Its threshold mismatch reaches the
* input at about 0.6 V/V, so both devices carry area (trip sigma about 4 mV).
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sharpening stage
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate driver: nfet as wide as the output pull-down so its edges stay short against a pulse
xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.08 ps=6.08
xmn3 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
