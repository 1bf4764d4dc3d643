* rail-reached Schmitt inverter
* Inverts: out falls once in has risen past about 0.7 vdd and rises once in has fallen below
* about 0.4 vdd (0.2 vdd at ss, 0 C). The hysteresis comes from the two feedback devices on
* the stack midpoints.
.subckt rail_sense in out vdd vss

* pull-up stack and its feedback to vss: L = 0.5 reports a reset stage within a fraction
* of the reset phase at ss, 0 C; L = 2 took 6 us there
xmp1 x in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 out in x vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp3 x out vss vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull-down stack and its feedback to vdd, small to keep the stage output node light
xmn1 y in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 out in y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn3 y out vdd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
