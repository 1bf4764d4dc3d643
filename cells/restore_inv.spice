* threshold-restoring inverter chain
* Three inversions, so out is the inverse of in. The first stage sets the crossing threshold
* and loads the stage output lightly; the last one swings the output driver gates fast.
.subckt restore_inv in out vdd vss

* threshold stage: the lvt pfet is far stronger than the nfet in weak inversion, so it is
* long. The stage moves only some 4 n U_T past its trip, so the trip is set below vdd/2 and the
* nfet is short and wide for current at the trip: W = 4 keeps the trip under the stage outputs'
* ceiling at ff, 70 C with the drawn wiring; its threshold mismatch reaches the input at about
* 0.6 V/V.
xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sharpening stage, small to keep the threshold stage's load light
xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gate driver for the output stacks, with edges short against a pulse
xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.08 ps=6.08
xmn3 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
