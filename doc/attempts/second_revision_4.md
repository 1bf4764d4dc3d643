# Second revision, degenerated pair: fourth cut, on a hand-drawn core

The third cut (doc/attempts/second_revision_3.md) on a first hand-drawn core, as a record for its
next attempt. It is not on main: the model does not follow its split rails yet, and the whole of
signoff/digota.toml (the mismatch rows, start-up, offset, supply rejection, the model rows) has
not been run on it. Apply the diff below to a copy of the project with `patch -p1` from the
project's root. Besides the cells it carries:
- layout/digota_layout.py rewritten as a list of placements and wires for this core, with no
  channel router, track assignment or slot search (the track levels are written in it, and it
  stops if two tracks on one level would touch or a riser would cross the pair); the drawing
  pieces it shares (reading the cells, islands, the pair island, taps, the layer table) in
  layout/primitives.py; device sizes are still read from cells/*.spice, but a size that changes
  a device's finger count moves the placement and can stop the script;
- layout/wiring.py and `make wiring`: the total wiring and the P / M table from the extraction;
- the layout fault rewritten for the new script (it drops the via2 of fp's riser), and tests of
  the pair island, the core drawing (labels, a size change reaching the diffusion area, no met2 or
  met3 over the pair, taps on both sides of each row) and the wiring table.

Against the third cut: the output stacks at 0.8 of its widths (pull-up rail device 4.02, the
largest width that keeps two fingers), because the script draws each of them in fingers of at
most 4 um, a model bin in which the same width gives about twice the loop gain of one device.

Figures of this cut (scratch runs of `signoff sim --samples 0` on the extraction of this core,
and `make wiring`): 64.1 x 26.9 um, 1724 um2; wiring 145.9 fF in all (the script's layout of the
same circuit: 325 fF), rail_b 30.7, fp / fm 18.29 / 18.34, p / m 12.37 / 12.19, vspp / vspm
10.56 / 10.21 fF, worst mate 3.4 %; digota_core SIGNOFF PASS. At ss_cold: bandwidth 15.0 kHz,
overshoot 12.4 %, step_phases 21.0 % (least 1.4 %), slew 2.90 / 2.05 V/ms. Overshoot 8.8 % at tt,
13.4 % at ff_hot, 17.2 % at sf_hot. Supply current 188.3 nA at tt: restore 58.6, look-up and
rail_b 44.4, tail 47.0, gates 29.9, pulses 8.3 nA. Follower error 16.1 mV at ff_hot and 37.5 mV at
ff_hot, 0.45 V; the settled error is 6.7 to 16.1 mV at every corner against under 1.5 mV on the
schematic, which the drawn core's asymmetry does not explain (every mate within 3.4 %; inp / inm
10.46 / 11.33 fF): to be traced.

```diff
diff --git a/Makefile b/Makefile
index 9499f6c..8596fdc 100644
--- a/Makefile
+++ b/Makefile
@@ -17,7 +17,7 @@ IDD_CORNERS = tt,ss_cold,ff_hot,sf_hot,sf_cold,fs_cold,fs_hot,ff_hot_low
 OFFSET_CORNERS = ss_cold,ff_hot
 OFFSET_SAMPLES = 40
 
-.PHONY: sim study pytest test results datasheet layout lut-flow thd clean sweeps sweep-range sweep-load sweep-idd sweep-offset sweep-levels sweeps-table
+.PHONY: sim study pytest test results datasheet layout wiring lut-flow thd clean sweeps sweep-range sweep-load sweep-idd sweep-offset sweep-levels sweeps-table
 
 # run one bench at one corner, nominal devices, and print its figures
 sim: layout
@@ -97,6 +97,11 @@ datasheet: layout
 layout:
 	$(PYTHON) layout/digota_layout.py build/layout/digota.gds
 
+# the drawn core's wiring, total and per net, P path against M path, from sign-off's extraction
+wiring: layout
+	$(SIGNOFF) extract signoff/digota_core.toml digota > /dev/null
+	$(PYTHON) layout/wiring.py build/extracted/digota.spice
+
 # the look-up logic's digital view through the stock OpenROAD flow, in build/flow/lut
 lut-flow:
 	sh flow/lut_flow.sh build/flow/lut
diff --git a/benches/crossings.toml b/benches/crossings.toml
index 10d60e4..1336473 100644
--- a/benches/crossings.toml
+++ b/benches/crossings.toml
@@ -97,7 +97,7 @@ cap = "low"
 # ---- Cells, as signoff/digota.toml gives them, and the drawn core ----
 
 [library]
-cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver"]
+cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver", "degen"]
 schematic = "cells/{cell}.spice"
 
 # extracted from build/layout/digota.gds (make layout); --schematic simulates cells/*.spice
diff --git a/benches/idd_split.py b/benches/idd_split.py
index 1ff4112..a6da965 100644
--- a/benches/idd_split.py
+++ b/benches/idd_split.py
@@ -25,7 +25,7 @@ SHARES = ("restore", "lut", "tail", "gates", "pulses")
 
 # block of each instance that names nets after itself, and of the top nets at a device's far end
 INSTANCES = {"xrp": "restore", "xrm": "restore", "xlut": "lut", "xout": "gates", "xrail": "tail"}
-TOP_NETS = {"vsp": "tail", "p": "restore", "m": "restore", "rail_b": "lut"}
+TOP_NETS = {"vsp": "tail", "vspp": "tail", "vspm": "tail", "p": "restore", "m": "restore", "rail_b": "lut"}
 
 # the pull-up stack's inner node: its device to vdd carries the pulses
 PULSE_NODE = "xout_pu"
diff --git a/benches/study.py b/benches/study.py
index c887c1a..150c672 100644
--- a/benches/study.py
+++ b/benches/study.py
@@ -31,7 +31,7 @@ SKIP_CYCLES = 2
 LEAST_CYCLES = 2
 
 # nodes of the floating rail whose mean is the tail's drain
-RAILS = ("vsp",)
+RAILS = ("vspp", "vspm")
 
 
 def level_name(level):
diff --git a/benches/study.toml b/benches/study.toml
index 65ee2b7..74473ef 100644
--- a/benches/study.toml
+++ b/benches/study.toml
@@ -32,7 +32,7 @@ res = "low"
 cap = "low"
 
 [library]
-cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver"]
+cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver", "degen"]
 schematic = "cells/{cell}.spice"
 
 [[cell]]
diff --git a/benches/sweeps.toml b/benches/sweeps.toml
index 707a268..5cc64fd 100644
--- a/benches/sweeps.toml
+++ b/benches/sweeps.toml
@@ -71,7 +71,7 @@ cap = "low"
 # ---- Cells, as signoff/digota.toml gives them, and the drawn core ----
 
 [library]
-cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver"]
+cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver", "degen"]
 schematic = "cells/{cell}.spice"
 
 # extracted from build/layout/digota.gds (make layout)
diff --git a/benches/thd.toml b/benches/thd.toml
index 6a2371b..47a28a7 100644
--- a/benches/thd.toml
+++ b/benches/thd.toml
@@ -17,7 +17,7 @@ res = "high"
 cap = "high"
 
 [library]
-cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver"]
+cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver", "degen"]
 schematic = "cells/{cell}.spice"
 
 [[cell]]
diff --git a/cells/degen.spice b/cells/degen.spice
new file mode 100644
index 0000000..0a90e4e
--- /dev/null
+++ b/cells/degen.spice
@@ -0,0 +1,19 @@
+* pair degeneration
+* The triode join between the two half-tail rails. At balance no current crosses it; a
+* difference steers the half tails through it, so the pair's linear range widens by
+* k = 1 + g_m R / 2 at G / k. Its devices are replicas of the input pfets: same kind, length
+* and n-well, gates on the inputs, so they sit at the pair's own Vsg and their conductance,
+* I_D / U_T at Vds = 0, tracks the pair's g_m = I_D / (n U_T) at every level and corner:
+* g_m R / 2 = S_pair / (n 2 S_join), a ratio of sizes. In parallel, one on each input, the
+* join stays even in the input difference. Ungated: on in the reset too, where it evens the
+* rails before each rising phase and loads no gate signal.
+.subckt degen vspp vspm inp inm vdd
+
+* two fingers of the pair's 3/0.5 a side (S_join = 12 against S_pair = 96, n-well on vdd as
+* the pair's): G 1.3 times lower than with four a side (study, ss, 0 C); the formula above
+* overstates k about twofold here. Charge per mV at 200 mV is 86 % of that at 1 mV (baseline 58 %)
+xmjpa vspp inp vspm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmjpb vspp inp vspm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmjma vspm inm vspp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmjmb vspm inm vspp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+.ends
diff --git a/cells/digota.spice b/cells/digota.spice
index 846e262..d7ae0ce 100644
--- a/cells/digota.spice
+++ b/cells/digota.spice
@@ -1,21 +1,24 @@
-* floating-inverter DIGOTA
+* floating-inverter DIGOTA, degenerated pair
 * fi_stage inverts, restore_inv inverts (three stages): p = not a, m = not b. The look-up ends the
 * rising phase once both restore outputs have fallen, and the reset phase once both have risen
 * again; the full-drive reset clears both stages between the two, so no lead carries over.
 .subckt digota inp inm out vdd vss
 
-* input stages on the shared floating rails
-xfp inp fp vsp vsn rail_b vdd vss fi_stage
-xfm inm fm vsp vsn rail_b vdd vss fi_stage
+* input stages, each on its own half-tail rail (vspp, vspm), the rails joined by the
+* degeneration; vsn is shared
+xfp inp fp vspp vsn rail_b vdd vss fi_stage
+xfm inm fm vspm vsn rail_b vdd vss fi_stage
+xdeg vspp vspm inp inm vdd degen
 
 * crossing detectors
-xrp fp p vdd vss restore_inv
-xrm fm m vdd vss restore_inv
+xrp fp p rail_b vdd vss restore_inv
+xrm fm m rail_b vdd vss restore_inv
 
 * common-mode loop
 xlut p m rail_b vdd vss cm_lut
-xrail rail_b vsp vsn vdd vss rail_driver
+xrail rail_b vspp vspm vsn vdd vss rail_driver
 
 * output
 xout p m rail_b out vdd vss out_driver
+
 .ends
diff --git a/cells/fi_stage.spice b/cells/fi_stage.spice
index 7925d09..b8b5fcf 100644
--- a/cells/fi_stage.spice
+++ b/cells/fi_stage.spice
@@ -1,19 +1,32 @@
 * floating-inverter input stage
-* Inverts: out falls as in rises. Both sources sit on the shared floating rails vsp and vsn,
-* so the rail driver is the tail of the pair that the two stages form. rst is rail_b, high in
+* Inverts: out falls as in rises. The pfets' source is this stage's own half-tail rail (vspp or
+* vspm, joined to its twin's by degen); vsn is shared. rst is rail_b, high in
 * the reset phase: the reset device then returns out to vss at full gate drive, because the
 * lvt nfet at |Vgs| near vdd/2 is far too weak to end that phase by itself (about 30 pA/um at
 * ss, 0 C, 0.45 V).
 .subckt fi_stage in out vsp vsn rst vdd vss
 
-* signal device as four 3 um fingers, written as drawn so that the schematic simulates in the
-* layout's model bin; WL = 6 um2 for matching (A_VT 10.9 mV um). L = 0.5 leaves enough Vsg
-* above the input at ff, 70 C for the stage outputs to pass the restore trip before the tail
-* regime ends; longer drops ss, 0 C, mid-supply + 50 mV further out of that regime.
+* signal device as sixteen 3 um fingers (the layout's model bin), WL = 24 um2: twice the
+* baseline's width lowers Vsg at I_t / 2 by n U_T ln 2, which the half tails take as headroom
+* (vdd - vsp 46 to 107 mV over mid +-50 mV at ss, 0 C, 0.45 V), so that they stay current
+* sources and the join degenerates evenly over the level. n-well on vdd: the body effect gives
+* back Vsg where vdd - vsp is largest (ff, 70 C); on the rail, ff, 70 C lost its crossing.
 xmpa out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
 xmpb out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
 xmpc out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
 xmpd out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpe out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpf out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpg out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmph out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpi out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpj out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpk out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpl out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpm out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpn out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpo out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
+xmpp out in vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
 
 * lower half of the inverter, on the floating rail vsn; minimum size, it carries no signal
 xmn out in vsn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
diff --git a/cells/out_driver.spice b/cells/out_driver.spice
index 5dda768..3cc3099 100644
--- a/cells/out_driver.spice
+++ b/cells/out_driver.spice
@@ -1,37 +1,49 @@
 * tristate push-pull output driver
 * p and m are the restore outputs, the inverses of a and b (stage outputs above vdd/2).
 * The pull-up conducts while M has crossed (m low) and P has not, in the rising phase; the
-* pull-down while P has crossed and M has not. The phase enable sits in the gates that
-* decode p, so each stack has two devices only, which leaves the 0.45 V supply to the
-* current-setting device. Both stacks are off in the reset phase: the reset returns both
-* stages together, and the few ns by which their crossings differ would otherwise reach out
-* as a charge set by mismatch, not by the input.
+* pull-down while P has crossed and M has not. Both stacks are built alike: a pulse starts
+* when the device next to out turns on at the end of one edge, and ends when the rail device
+* turns off one gate after the other edge, so up and down pulses carry the same delays.
 .subckt out_driver p m rail_b out vdd vss
 
 * phase enable
 xmpe rise rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 xmne rise rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
 
-* up gate: low while P has not crossed in the rising phase; pfets at L = 0.5, because at
-* L = 0.35 their leakage at fs, 0 C matches the nfet stack's on-current
-xmpg1 up p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
-xmpg2 up rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+* matched inverters on p and m
+xmpp pb p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
+xmnp pb p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmpm mb m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
+xmnm mb m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+
+* up gate: NAND of p and the rising phase, low while P has not crossed
+xmpg1 up p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
+xmpg2 up rise vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.14 as=0.14 pd=1.58 ps=1.58
 xmng1 up p ug vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
 xmng2 ug rise vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
 
-* down gate: high once P has crossed in the rising phase
-xmph1 dg rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
-xmph2 dn p dg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
-xmnh1 dn p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+* down gate: NOR of mb and rail_b, high while M has not crossed; its pfets are as wide as
+* the NAND's nfets so that both rail devices turn off one like gate after their edge; xmnh1
+* widened with xmnd1's larger gate so that dn falls as fast (as the NAND pfets with xmpu1's)
+xmph1 dg rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
+xmph2 dn mb dg vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 ad=0.35 as=0.35 pd=3.04 ps=3.04
+xmnh1 dn mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.67 l=0.5 ad=0.19 as=0.19 pd=1.92 ps=1.92
 xmnh2 dn rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 
-* pull-up: current set by xmpu1, 32 nA at ss, 0 C and 684 nA at tt with out at vdd/2;
-* xmpu2 at L = 0.5 leaks 12 nA/um into out when off at ff, 70 C, against 65 nA/um at L = 0.35
-xmpu1 pu up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78
-xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+* pull-up: current set by the rail device xmpu1, switched on at out by m; about 2.1x the first
+* cut's 1.92/0.5. The layout draws both in two fingers of at most 4 um, a model bin in which the
+* same width gives about twice the loop gain of one device; 4.02 keeps two fingers
+xmpu1 pu up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.02 l=0.5 ad=1.17 as=1.17 pd=8.62 ps=8.62
+xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=4.32 l=0.5 ad=1.25 as=1.25 pd=9.22 ps=9.22
 
-* pull-down: current set by xmnd1, 58 nA at ss, 0 C and 637 nA at tt with out at vdd/2; wider
-* gains slew but overshoots the 10 mV steps at mid-supply + 50 mV at ss, 0 C (W = 4: 144 %)
-xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
-xmnd2 out m nd vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
+* pull-down: current set by the rail device xmnd1, switched on at out by pb. xmnd1 at L = 0.25:
+* an nfet at that length gains on the L = 4 tail from ss, 0 C to tt about as the pull-up pfet
+* does (x 21.8 against the tail's x 20.6, DC per um); at L = 0.5 it gained x 12.9 only.
+* Widths 9.0 (three fingers) and 4.5, 1.44x the first cut's (1.2x those that balanced G down
+* with G up, from the baseline 2/0.5 and 3.5/0.5): 0.8 of the schematic-sized widths, since the
+* drawn fingers gain twice (overshoot 25.7 % at ss, 0 C with the wider ones, 12.4 % here)
+xmnd1a nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.25 ad=0.87 as=0.87 pd=6.56 ps=6.56
+xmnd1b nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.25 ad=0.87 as=0.87 pd=6.56 ps=6.56
+xmnd1c nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.99 l=0.25 ad=0.87 as=0.87 pd=6.56 ps=6.56
+xmnd2 out pb nd vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.3 as=1.3 pd=9.58 ps=9.58
 .ends
diff --git a/cells/rail_driver.spice b/cells/rail_driver.spice
index 3241f34..1e90c1f 100644
--- a/cells/rail_driver.spice
+++ b/cells/rail_driver.spice
@@ -1,13 +1,23 @@
-* floating-rail drivers
-* One gate signal: rail_b low drives vsp to vdd, rail_b high drives vsn to vss; the other rail
-* floats. The pfet is long and weak so that, at full gate swing, it sets the tail current that
-* the two floating-inverter stages share in the rising phase.
-.subckt rail_driver rail_b vsp vsn vdd vss
+* floating-rail drivers, split tail
+* One gate signal: rail_b low drives vspp and vspm towards vdd, rail_b high drives vsn to vss;
+* the other rails float. Each pfet is long and weak so that, at full gate swing, it sets the half
+* tail that one floating-inverter stage draws in the rising phase. The two rails are joined by
+* the degeneration (degen), so the stages still form one differential pair.
+.subckt rail_driver rail_b vspp vspm vsn vdd vss
 
-* pfet tail of the rising phase: 2 nA at ss, 0 C and 57 nA at tt
-xmp vsp rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
+* half tails 0.6/4: with the core's wiring at about 80 fF the stage outputs are lighter, and
+* 0.5 / 0.6 / 0.75 gave 171 / 195 / 217 nA at tt (schematic, estimated wiring); 0.6 with the
+* stacks below holds slew and bandwidth at ss, 0 C with the least current
+xmpp vspp rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78
+xmpm vspm rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=4 ad=0.17 as=0.17 pd=1.78 ps=1.78
 
 * nfet rail of the reset phase: it only holds vsn at vss while the reset devices work,
 * so it is long and narrow to load rail_b lightly
 xmn vsn rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
+
+* rail equalizer: in the reset (rn low) the two half-tail rails are joined at full drive, so
+* no difference between them carries over into the next rising phase
+xmei rn rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmen rn rail_b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmeq vspp rn vspm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 .ends
diff --git a/cells/restore_inv.spice b/cells/restore_inv.spice
index a250683..1c91e3c 100644
--- a/cells/restore_inv.spice
+++ b/cells/restore_inv.spice
@@ -1,21 +1,32 @@
 * threshold-restoring inverter chain
 * Three inversions, so out is the inverse of in. The first stage sets the crossing threshold
 * and loads the stage output lightly; the last one swings the output driver gates fast.
-.subckt restore_inv in out vdd vss
+.subckt restore_inv in out rst vdd vss
 
 * threshold stage: the lvt pfet is far stronger than the nfet in weak inversion, so it is
 * long. The stage moves only some 4 n U_T past its trip, so the trip is set below vdd/2 and the
-* nfet is short and wide for current at the trip: W = 4 keeps the trip under the stage outputs'
-* ceiling at ff, 70 C with the drawn wiring; its threshold mismatch reaches the input at about
-* 0.6 V/V.
-xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
-xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+* nfet is short and wide for current at the trip. Pfet at minimum width and nfet at W = 8
+* (baseline 0.84 and 4): the level where p moves drops from 0.71 to 0.64 vdd at ss, 0 C
+* (0.75 to 0.69 vdd at tt), so the pair's drains stay out of triode at the crossing; the price
+* is 17 fF more on the stage output and a slower reset edge of n1.
+xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmn1a n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+xmn1b n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+
+* reset pull-up of the threshold node: in the reset (rst high, rn low) and once the stage output
+* has fallen, n1 rises at full drive instead of through the long xmp1, so the reset ends
+* as soon as the stage is back; off through the rising phase, so the trip stays xmp1's
+xmpi rn rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmni rn rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmr1 nr rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmr2 n1 in nr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 
 * sharpening stage, small to keep the threshold stage's load light
 xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 xmn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 
-* gate driver for the output stacks, with edges short against a pulse
-xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.08 ps=6.08
-xmn3 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
+* gate driver for the output stacks, with edges short against a pulse; half the first cut's
+* widths, which spent their drive on p and m's own switching (restore share at tt)
+xmp3 out n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08
+xmn3 out n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.43 as=0.43 pd=3.58 ps=3.58
 .ends
diff --git a/layout/digota_layout.py b/layout/digota_layout.py
index e154c42..00634a3 100644
--- a/layout/digota_layout.py
+++ b/layout/digota_layout.py
@@ -1,438 +1,452 @@
-# DIGOTA core layout
-"""Draws the DIGOTA core from cells/*.spice with klayout.db shapes.
-
-Every device's size and connectivity comes from the netlists: digota's instances are flattened,
-each transistor becomes a multi-finger island in the nfet row or the pfet row (in one n-well),
-and each terminal goes up on met1 to a met2 track of its net in the channel above its row, one
-track a net; tracks that do not overlap share a level, left edge first. A net used in both rows
-joins its two tracks with one met3 column. Taps run along the bottom of each row.
-
-What it takes from the netlists, and refuses otherwise:
-- the top is .subckt digota; its ports and every net of its instance lines get labels;
-- devices are X lines of sky130_fd_pr__nfet_01v8_lvt or pfet_01v8_lvt with w and l (m
-  multiplies w; nf is refused), pfet bodies on vdd and nfet bodies on vss; any other element,
-  such as an ideal capacitor, stops the script;
-- the input pair is every device whose name begins with xmp in xfp and in xfm, equal in size
-  with a common source: it is drawn as one common-centroid island of two-finger units (ABBA...)
-  with a dummy at each end tied to the common source;
-- top instances X+"p" and X+"m" of one cell are the two sides, mirrored about the pair's axis,
-  and their nets are mates on neighbouring track levels;
-- other top instances with a drain or source on a signal port sit at the left (output) edge,
-  the rest at the right.
+# DIGOTA core layout, placed and wired by hand
+"""Draws the DIGOTA core from cells/*.spice: a list of placements and wires for this core.
+
+Sizes and connectivity come from the netlists (layout/primitives.py reads them and draws the
+device islands); where each device sits and on which track each net runs is written below. Four
+device rows and three channels, bottom to top:
+
+  T0   vss tap (met1 rail)
+  R1   logic nfets, gates up        restores P | look-up and output nfets | restores M
+  Ti1  vss tap (li)
+  C1   logic channel: met2 tracks; R1 lands on met1 from below, R2 on met3 from above
+  Ti2  vdd tap (met1 rail)
+  R2   logic pfets, gates down      the same cells as R1, each cell's pfets over its nfets
+  T1   vdd tap (met1 rail), shared by R2 and R3 in one n-well
+  C2   the pair's sources (vspp, vspm), landing on met1 from above
+  R3   input pair on the axis (interdigitated, the joins between the sides, dummies at both
+       ends), the half tails and the equalizer beside it, gates up
+  Ti3  vdd tap (li)
+  C3   pair channel: R3 lands on met1 from below, R4 on met3 from above
+  Ti4  vss tap (met1 rail)
+  R4   input-stage nfets and the vsn and equalizer drivers, gates down
+  T2   vss tap (met1 rail)
+
+The P path sits left of the axis x = 0 and the M path mirrored right of it; the look-up and the
+output driver sit on the axis, between the restores. Mates (fp/fm, p/m, vspp/vspm, inp/inm, each
+restore's internal nodes) run on one layer, their tracks over mirrored extents, and a mate's
+columns run as far as its twin's track, so their wiring matches. fp, fm and rail_b cross from C3
+to C1 on met3 beside the pair, through a gap left for them in R1 and R2. Supply tracks separate
+p from m and fp from fm; rail_b shares no channel with vspp and vspm and runs at the far ends of
+C3 from vsn. Nothing but the pair's own contacts and gate straps lies over the pair. A strip
+that lands on metal is contacted at the end its column leaves from.
+
+Every device size is read from the cells, so a size change moves the islands and the wires with
+them; tracks of one level that would touch, or a riser that would cross the pair, stop the
+script. DIGOTA_SPANS=1 prints each track's extent and level.
 
     python layout/digota_layout.py build/layout/digota.gds
 """
 
-import math
 import os
 import pathlib
-import re
 import sys
 
-import klayout.db as db
-
-ROOT = pathlib.Path(__file__).resolve().parent.parent
-TOP = "digota"
-PAIR_INSTS, PAIR_DEV = ("xfp", "xfm"), "xmp"
-MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
-
-# GDS layers (sky130A.lyt, magic tech calma table)
-LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
-          "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
-          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
-          "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
-          "met2_label": (69, 5)}
-
-# geometry in nm, from the kit's rules
-SD = 290        # source/drain strip: licon 170 + 2 x 60 (licon.5c, licon.11)
-GY0 = 345       # first gate contact level above diff (licon.9 + psdm.5a: 235 to pdiff)
-GP = 440        # pitch of gate contact levels (li.3, poly.2)
-GCP = 440       # pitch of gate columns beside an island (m1.2)
-GAP = 340       # space between island footprints (difftap.3, m1.2)
-TP = 560        # met2 track pitch: 300 wide, 260 apart (m2.2, via2.4)
-M3P = 800       # met3 column slot pitch: 400 wide (m3.1, m3.2)
-WF_MAX = 4000   # widest finger: every present device but the pair in one finger
-
-
-def value(text):
-    """Reads a SPICE number, with an optional scale suffix."""
-    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
-    text = text.lower()
-    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
-
-
-def parse_cells():
-    """Reads every .subckt block of cells/*.spice."""
-    subckts = {}
-    for path in sorted((ROOT / "cells").glob("*.spice")):
-        lines = []
-        # join continuations, drop comments
-        for raw in path.read_text().splitlines():
-            line = raw.split(";")[0].split(" $")[0].strip()
-            if line.startswith("+") and lines:
-                lines[-1] += " " + line[1:]
-            elif line and not line.startswith("*"):
-                lines.append(line)
-        cur = None
-        for line in lines:
-            tok = line.split()
-            if tok[0].lower() == ".subckt":
-                cur = subckts[tok[1]] = {"ports": [t for t in tok[2:] if "=" not in t], "elems": []}
-            elif tok[0].lower() == ".ends":
-                cur = None
-            elif cur is not None:
-                cur["elems"].append(tok)
-    return subckts
-
-
-def flatten(subckts, cell, pins, path, top_inst, out):
-    """Lists the transistors under one instance, nets renamed x1/n -> x1_n."""
-    sub = subckts[cell]
-    local = dict(zip(sub["ports"], pins))
-    for tok in sub["elems"]:
-        name = tok[0].lower()
-        if not name.startswith("x"):
-            raise SystemExit(f"{cell}: {tok[0]}: only transistors and subcircuits can be drawn")
-        args = [t for t in tok[1:] if "=" not in t]
-        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
-        nets = [local.setdefault(n, f"{path}_{n}" if path else n) for n in args[:-1]]
-        full = f"{path}_{name}" if path else name
-        if args[-1] in subckts:
-            flatten(subckts, args[-1], nets, full, top_inst or name, out)
-        elif args[-1] in MODELS:
-            if len(nets) != 4 or float(params.get("nf", 1)) != 1:
-                raise SystemExit(f"{cell}: {name}: four terminals and no nf expected")
-            w = value(params["w"]) * float(params.get("m", 1))
-            out.append({"name": full, "leaf": name, "inst": top_inst or name,
-                        "kind": MODELS[args[-1]], "d": nets[0], "g": nets[1], "s": nets[2],
-                        "b": nets[3], "w": round(w * 1000), "l": round(value(params["l"]) * 1000)})
-        else:
-            raise SystemExit(f"{cell}: {name}: unknown model or cell {args[-1]}")
-    return out
-
-
-def fingers(w, step=1):
-    """Splits a width into equal fingers of at most WF_MAX, a multiple of step, on a 10 nm grid."""
-    nf = step * math.ceil(w / WF_MAX / step)
-    return nf, round(w / nf / 10) * 10
-
-
-def bin_of(model, w):
-    """Gives the kit's width bin (nm) that holds w for one model, from its tt model file."""
-    path = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
-            / "sky130A/libs.ref/sky130_fd_pr/spice" / f"{model}__tt.pm3.spice")
-    pairs = re.findall(r"wmin = (\S+) wmax = (\S+)", path.read_text())
-    return next(((a, b) for a, b in sorted({(round(float(a) * 1e9), round(float(b) * 1e9))
-                                            for a, b in pairs}) if a <= w <= b), None)
-
-
-def warn_bins(dev, wf):
-    """Warns when the drawn fingers fall in another model bin than the schematic's width."""
-    model = next(m for m, k in MODELS.items() if k == dev["kind"])
-    w = dev.get("w_each", dev["w"])
-    if bin_of(model, wf) != bin_of(model, w):
-        print(f"warning: {dev['name']}: fingers of {wf / 1000:g} um use another model bin "
-              f"than w = {w / 1000:g} um; the extracted netlist simulates the fingers")
-
-
-def island(dev):
-    """Makes one device's island: strip nets left to right and finger gate nets."""
-    nf, wf = fingers(dev["w"])
-    warn_bins(dev, wf)
-    strips = [dev["s"] if j % 2 == 0 else dev["d"] for j in range(nf + 1)]
-    return {"name": dev["name"], "kind": dev["kind"], "l": dev["l"], "wf": wf,
-            "strips": strips, "gates": [dev["g"]] * nf, "dummy": [False] * nf}
-
-
-def pair_island(a, b):
-    """Interdigitates two devices in two-finger units ABBA..., a dummy at each end.
-
-    Each dummy has gate, source and drain on the common source, so it carries no current.
-    """
-    if (a["w"], a["l"], a["s"]) != (b["w"], b["l"], b["s"]):
-        raise SystemExit("the input pair needs equal sizes and a common source")
-    nf, wf = fingers(a["w"], step=4)
-    if wf < 420:
-        raise SystemExit("the input pair is too narrow for two units of two fingers a side")
-    warn_bins(a, wf)
-    units = "".join("AB" if i % 2 == 0 else "BA" for i in range(nf // 2))
-    src = a["s"]
-    strips, gates = [src, src], [src]
-    # add each unit: drain strip shared by its two fingers
-    for u in units:
-        dev = a if u == "A" else b
-        strips += [dev["d"], src]
-        gates += [dev["g"], dev["g"]]
-    strips.append(src)
-    gates.append(src)
-    dummy = [True] + [False] * (len(gates) - 2) + [True]
-    print(f"input pair: D {' '.join(units)} D, units of two fingers of {wf / 1000:g} um")
-    return {"name": "pair", "kind": a["kind"], "l": a["l"], "wf": wf,
-            "strips": strips, "gates": gates, "dummy": dummy}
-
-
-def levels_of(isl):
-    """Orders an island's gate nets, signal first and dummies last."""
-    levels = []
-    for g, _ in sorted(zip(isl["gates"], isl["dummy"]), key=lambda t: t[1]):
-        levels += [g] if g not in levels else []
-    return levels
-
-
-def margins(isl):
-    """Gives the widths of the gate columns left and right of an island's diffusion."""
-    n = len(levels_of(isl))
-    side = lambda k: 430 + (k - 1) * GCP if k else 0
-    return side((n + 1) // 2), side(n // 2)
-
-
-def width_of(isl):
-    """Gives an island's footprint width."""
-    ml, mr = margins(isl)
-    return ml + mr + (len(isl["gates"]) + 1) * SD + len(isl["gates"]) * isl["l"]
-
-
-class Drawer:
-    """Holds the top cell and each row's columns for the channels."""
-
-    def __init__(self):
-        self.layout = db.Layout()
-        self.layout.dbu = 0.001
-        self.top = self.layout.create_cell(TOP)
-        self.idx = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
-        self.cols = {"n": [], "p": []}   # (net, x, y from) per row
-
-    def box(self, layer, x1, y1, x2, y2):
-        self.top.shapes(self.idx[layer]).insert(
-            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
-
-    def sq(self, layer, x, y, size):
-        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
-
-    def draw_island(self, isl, x0, y0, mirror):
-        """Draws one island, its footprint's left edge at x0 and its diff top at y0."""
-        L, wf, nf, levels = isl["l"], isl["wf"], len(isl["gates"]), levels_of(isl)
-        ml = margins(isl)[0]
-        dw = (nf + 1) * SD + nf * L
-        width = width_of(isl)
-        X = (lambda x: x0 + width - x) if mirror else (lambda x: x0 + x)
-        box = lambda layer, x1, y1, x2, y2: self.box(layer, X(x1), y0 + y1, X(x2), y0 + y2)
-        sq = lambda layer, x, y, size: self.sq(layer, X(x), y0 + y, size)
-
-        # draw diffusion
-        box("diff", ml, -wf, ml + dw, 0)
-        # contact each source/drain strip: licons, li, mcons, start of a met1 column
-        n_lic = max(1, (wf - 120 + 170) // 340)
-        for j, net in enumerate(isl["strips"]):
-            cx = ml + j * (SD + L) + SD // 2
-            for k in range(n_lic):
-                sq("licon", cx, -wf // 2 + (2 * k - n_lic + 1) * 170, 170)
-            half = max(n_lic * 170 - 5, 200)
-            box("li", cx - 85, -wf // 2 - half, cx + 85, -wf // 2 + half)
-            n_mc = max(1, (2 * half + 190) // 360)
-            for k in range(n_mc):
-                sq("mcon", cx, -wf // 2 + (2 * k - n_mc + 1) * 180, 170)
-            self.cols[isl["kind"]].append((net, X(cx), y0 - wf // 2 - (n_mc - 1) * 180 - 145))
-        # draw gate fingers up to their level, with pads, fills and licons
-        pad = max(L, 270)
-        fx = [ml + (i + 1) * SD + i * L for i in range(nf)]
-        for i, g in enumerate(isl["gates"]):
-            gy = GY0 + levels.index(g) * GP
-            box("poly", fx[i], -wf - 130, fx[i] + L, gy + 165)
-            box("poly", fx[i] + L // 2 - pad // 2, gy - 165, fx[i] + L // 2 + pad // 2, gy + 165)
-            sq("licon", fx[i] + L // 2, gy, 170)
-            if i + 1 < nf and isl["gates"][i + 1] == g:
-                box("poly", fx[i], gy - 165, fx[i + 1] + L, gy + 165)
-        # strap each gate net on li to its column beside the island
-        for k, g in enumerate(levels):
-            gy = GY0 + k * GP
-            col = ml - 300 - (k // 2) * GCP if k % 2 == 0 else ml + dw + 300 + (k // 2) * GCP
-            xs = [fx[i] + L // 2 for i in range(nf) if isl["gates"][i] == g] + [col]
-            box("li", min(xs) - 165, gy - 85, max(xs) + 165, gy + 85)
-            sq("mcon", col, gy, 170)
-            self.cols[isl["kind"]].append((g, X(col), y0 + gy - 145))
-
-    def draw_row(self, left, pside, centre, mside, right, y0):
-        """Places a row about x = 0: centre, P side to its left, M side mirrored to its right."""
-        half = GAP // 2
-        # centre the centre island's diffusion on the axis
-        if centre:
-            ml, mr = margins(centre)
-            dw = width_of(centre) - ml - mr
-            self.draw_island(centre, -(ml + dw // 2) // 5 * 5, y0, False)
-            half += max(ml, mr) + dw // 2 + 5
+sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
+import primitives as pr  # noqa: E402
+
+GY0, GP, SD = pr.GY0, pr.GP, pr.SD
+TP = pr.TP           # met2 track pitch
+M3W = 340            # met3 column: via2 200 + 2 x 65 (via2.5 in m3)
+
+# ---- placements: each row's islands, from the axis outwards for the sides ----------------
+# An item is a chain of devices that share strips, named as in the flattened netlist; "{r}" is
+# xrp on the P side and xrm on the M side, "{f}" xfp and xfm; a chain led by "~" is mirrored.
+# ("cell", nfets, pfets) is a column of R1 and R2: its nfet chains in R1 and its pfet chains in
+# R2 start at one x, so that an inverter's input and output land at one x from both rows.
+# ("gap", nm, tag) leaves room in every row; ("at", key) starts the next island no nearer the
+# axis than the pair's end or the risers' gap; ("pm", P, M) differs by side (None: nothing).
+LOGIC_SIDE = [
+    ("cell", [("{r}_xmn3",)], [("{r}_xmp3",)]),                          # driver: n2 -> p
+    ("cell", [("{r}_xmn2",)], [("{r}_xmp2",)]),                          # sharpening: n1 -> n2
+    ("cell", [("{r}_xmni",)], [("{r}_xmpi",)]),                          # reset: rail_b -> rn
+    ("gap", 1400, "riser"),                                              # fp and rail_b rise here
+    ("cell", [("~", "{r}_xmn1a", "{r}_xmn1b")], [("{r}_xmp1",), ("{r}_xmr1", "{r}_xmr2")]),  # trip: fp -> n1
+]
+LOGIC_CENTRE = [
+    ("cell", [("xout_xmnp",)], [("xout_xmpp",)]),                        # p -> pb
+    ("cell", [("xout_xmng1", "xout_xmng2")], [("xout_xmpg1", "xout_xmpg2")]),   # up = p NAND rise
+    ("cell", [("xout_xmne",)], [("xout_xmpe",)]),                        # rail_b -> rise
+    ("cell", [("xlut_xmna1", "xlut_xmnb1")], [("xlut_xmpa1", "xlut_xmpb1")]),   # set/reset stacks
+    ("cell", [("~", "xout_xmnd1a", "xout_xmnd1b", "xout_xmnd1c"), ("xout_xmnd2",)],
+     [("xout_xmpu1",), ("xout_xmpu2",)]),                                # output stacks
+    ("cell", [("xlut_xmna2", "xlut_xmnb2"), ("xlut_xmnc",)], [("xlut_xmpa2", "xlut_xmpb2"), ("xlut_xmpc",)]),
+    ("cell", [("xlut_xmni",)], [("xlut_xmpi",)]),                        # rail_b -> c
+    ("cell", [("xout_xmnh2",), ("~", "xout_xmnh1")], [("xout_xmph1", "xout_xmph2")]),   # dn = mb NOR rail_b
+    ("cell", [("~", "xout_xmnm")], [("~", "xout_xmpm")]),                # m -> mb
+]
+R3_SIDE = [("xrail_{t}",), ("pm", "xrail_xmeq", None), ("pm", "xrail_xmei", None)]   # tails by the pair
+R4_SIDE = [("at", "pair"), ("{f}_xmn",), ("{f}_xmr",), ("at", "riser"), ("pm", "xrail_xmen", "xrail_xmn")]
+R4_CENTRE = []        # R4 has no centre: its nfets sit at the ends, by the stages they serve
+
+# ---- wires: each channel's met2 tracks, bottom (level 0) to top; a level may hold several
+# nets side by side. "vss"/"vdd" levels are supply tracks spanning the nets named after them
+# (joined by ",") or where they overlap (joined by "&");
+# "net@p" and "net@m" are a net's separate tracks left and right of the axis.
+C1_LEVELS = [
+    ["rail_b"],
+    ["xrp_n2", "xout_rise", "xout_nd", "xlut_pd2", "xout_mb", "xrm_n2"],
+    ["xrp_n1", "xout_pb", "out", "xlut_c", "xrm_n1"],
+    ["fp", "xout_up", "xout_dn", "fm"],
+    ["xrp_rn", "p", "xrm_rn"],
+    ["vss:p&m"],
+    ["m"],
+    ["xout_pu", "xlut_pu2"],
+]
+C2_LEVELS = [["vspm"], ["vspp"]]   # under the pair, whose sources land downwards
+C3_LEVELS = [
+    ["xrail_rn", "inp", "inm"],
+    ["fp"],
+    ["rail_b@p", "vss:fp&fm", "rail_b@m"],   # rail_b at the ends, where fp and fm do not overlap
+    ["fm"],
+    [],                                       # keeps vsn a level off fm, as fp is off rn and inp
+    ["vsn"],
+]
+MATES = [("fp", "fm"), ("p", "m"), ("vspp", "vspm"), ("inp", "inm")] + \
+        [(f"xrp_{n}", f"xrm_{n}") for n in ("n1", "n2", "rn", "nr")]
+# the pair's sources: vspp has three strips more than vspm (the outer blocks and the dummies'
+# ties), which vspm's farther track makes up for, so their columns are not run on
+UNEXTENDED = {"vspp", "vspm"}
+RISERS = {"fp": ("riser", -500), "rail_b": ("riser", 500)}   # C3 -> C1, x in the P gap
+
+
+def chain(devs, names, name, gc):
+    """Makes one island of devices in series or parallel that share strips, in the order given."""
+    ds = [devs[n] for n in names]
+    nf, wf = pr.fingers(ds[0]["w"])
+    if any(pr.fingers(d["w"]) != (nf, wf) or d["l"] != ds[0]["l"] for d in ds):
+        raise SystemExit(f"{name}: devices of one island need one size")
+    if len(ds) == 1:
+        isl = pr.island(ds[0])
+    else:
+        if nf != 1:
+            raise SystemExit(f"{name}: only one-finger devices share strips")
+        a, b = ds[0], ds[1]
+        strips = [a["s"], a["d"]] if a["d"] in (b["d"], b["s"]) else [a["d"], a["s"]]
+        for d in ds[1:]:
+            if strips[-1] not in (d["d"], d["s"]):
+                raise SystemExit(f"{name}: {d['name']} shares no strip with its neighbour")
+            strips.append(d["s"] if d["d"] == strips[-1] else d["d"])
+        for d in ds:
+            pr.warn_bins(d, wf)
+        isl = {"kind": a["kind"], "l": a["l"], "wf": wf, "strips": strips,
+               "gates": [d["g"] for d in ds], "dummy": [False] * len(ds)}
+    isl.update(name=name, gc=gc)
+    return isl
+
+
+class Row:
+    """One device row: its islands and their x, drawn later at its y."""
+
+    def __init__(self, kind, flip, met3, supply, cells=False):
+        self.kind, self.flip, self.met3, self.supply = kind, flip, met3, supply
+        # met3 columns 640 apart (m3.1, m3.2); the rows of one cell list share R2's spacing
+        self.gap = 400 if met3 or cells else 340
+        self.gc = 500 if met3 or cells else 300
+        self.items, self.gaps = [], {}          # (isl, x0, mirror); tag -> (x_lo, x_hi)
+
+    def place(self, devs, centre, side, at=None):
+        """Places the centre items left to right about the axis, then the sides mirrored."""
+        build = lambda names: chain(devs, names, "+".join(names), self.gc)
+
+        def chains(it, kind):
+            """Gives an item's chains for a row of this kind, each with its mirror flag."""
+            cs = (it[1] if kind == "n" else it[2]) if it[0] == "cell" else [it]
+            return [(c[1:], True) if c[0] == "~" else (c, False) for c in cs]
+
+        def width(it, fmt=lambda n: n):
+            if it[0] == "gap":
+                return it[1]
+            kinds = ("n", "p") if it[0] == "cell" else (self.kind,)
+            return max(sum(pr.width_of(build([fmt(n) for n in c])) + self.gap for c, _ in chains(it, k)) - self.gap
+                       for k in kinds)
+
+        def put(it, x0, mirror_all, fmt=lambda n: n):
+            """Draws an item's chains for this row from x0, or their mirror image."""
+            cx, w = x0, width(it, fmt)
+            for c, mir in chains(it, self.kind):
+                isl = build([fmt(n) for n in c])
+                wi = pr.width_of(isl)
+                x = cx if not mirror_all else 2 * x0 + w - cx - wi
+                self.items.append((isl, x, mir != mirror_all))
+                cx += wi + self.gap
+
+        cw = [(it, width(it)) for it in centre]
+        half = -(-(sum(w for _, w in cw) + self.gap * (len(cw) - 1)) // 2 // 5) * 5 if cw else -self.gap // 2
         x = -half
-        # place P side then left shared, right to left
-        for isl in pside + left:
-            x -= width_of(isl)
-            self.draw_island(isl, x, y0, False)
-            x -= GAP
-        x_lo, x = x, half
-        # place M side mirrored then right shared, left to right
-        for isl, mirror in [(i, True) for i in mside] + [(i, False) for i in right]:
-            self.draw_island(isl, x, y0, mirror)
-            x += width_of(isl) + GAP
-        return x_lo, x
-
-    def draw_tap(self, kind, x_lo, x_hi, y):
-        """Draws a tap strip with its li and met1 rail, bottom edge at y."""
-        self.box("tap", x_lo, y, x_hi, y + 410)
-        for k in range((x_hi - x_lo - 240 + 170) // 340):
-            self.sq("licon", x_lo + 205 + k * 340, y + 205, 170)
-        self.box("li", x_lo + 40, y + 120, x_hi - 40, y + 290)
-        for k in range((x_hi - x_lo - 160 + 190) // 360):
-            self.sq("mcon", x_lo + 165 + k * 360, y + 205, 170)
-        self.box("met1", x_lo + 40, y + 40, x_hi - 40, y + 370)
-        self.box("psdm" if kind == "n" else "nsdm", x_lo - 200, y - 200, x_hi + 200, y + 610)
+        for it, w in cw:
+            if it[0] == "gap":
+                self.gaps[it[2]] = (x, x + w)
+            else:
+                put(it, x, False)
+            x += w + self.gap
+        for s in ("p", "m"):
+            x = half + self.gap
+            for it in side:
+                if it[0] == "at":
+                    x = max(x, at[it[1]])
+                    continue
+                if it[0] == "pm":
+                    it = (it[1] if s == "p" else it[2],)
+                    if it[0] is None:
+                        continue
+                fmt = lambda n: n.format(r="xr" + s, f="xf" + s, t="xmp" + s)
+                w = width(it, fmt)
+                if it[0] == "gap":
+                    self.gaps[f"{it[2]}_{s}"] = (x, x + w) if s == "m" else (-x - w, -x)
+                else:
+                    # the P side is drawn as listed, left to right; the M side is its mirror
+                    if s == "p":
+                        put(it, -x - w, False, fmt)
+                    else:
+                        put(it, x, True, fmt)
+                x += w + self.gap
+        lo = min(x0 for _, x0, _ in self.items)
+        hi = max(x0 + pr.width_of(i) for i, x0, _ in self.items)
+        return lo, hi
+
+    def levels(self):
+        return max(max(pr.gate_rows(i).values()) + 1 for i, _, _ in self.items)
+
+    def wfm(self):
+        return max(i["wf"] for i, _, _ in self.items)
 
 
 def main(gds):
-    subckts = parse_cells()
-    if TOP not in subckts:
-        raise SystemExit(f"cells/*.spice has no .subckt {TOP}")
-    ports = subckts[TOP]["ports"]
-    vdd, vss = "vdd", "vss"
-    devs = flatten(subckts, TOP, ports, "", None, [])
-    n_devs = len(devs)
-    insts = {t[0].lower(): [a for a in t[1:] if "=" not in a][-1] for t in subckts[TOP]["elems"]}
-    top_nets = list(dict.fromkeys(ports + [n for t in subckts[TOP]["elems"]
-                                           for n in [a for a in t[1:] if "=" not in a][:-1]]))
-    # check bulks: one n-well on vdd, the substrate on vss
-    for d in devs:
-        if d["b"] != (vdd if d["kind"] == "p" else vss):
+    subckts = pr.parse_cells()
+    if pr.TOP not in subckts:
+        raise SystemExit(f"cells/*.spice has no .subckt {pr.TOP}")
+    ports = subckts[pr.TOP]["ports"]
+    flat = pr.flatten(subckts, pr.TOP, ports, "", None, [])
+    for d in flat:
+        if d["b"] != ("vdd" if d["kind"] == "p" else "vss"):
             raise SystemExit(f"{d['name']}: bulk {d['b']}: pfets need vdd, nfets vss")
+    devs = {d["name"]: d for d in flat}
 
-    # split top instances: mirrored sides, output edge, the rest
-    pside = [i for i in insts if i.endswith("p") and insts.get(i[:-1] + "m") == insts[i]]
-    mside = [i[:-1] + "m" for i in pside]
-    shared = [i for i in insts if i not in pside + mside]
-    outs = set(ports) - {vdd, vss}
-    left = [i for i in shared if any(d["inst"] == i and {d["d"], d["s"]} & outs for d in devs)]
-    right = [i for i in shared if i not in left]
-
-    # pick the input pair: each side's devices named xmp..., in parallel, as one width
-    sides = [[d for d in devs if d["inst"] == i and d["leaf"].startswith(PAIR_DEV)]
-             for i in PAIR_INSTS]
-    if not all(sides) or len({(d["kind"], d["l"], d["s"]) for s in sides for d in s}) != 1 \
-            or any(len({(d["d"], d["g"]) for d in s}) != 1 for s in sides):
-        raise SystemExit(f"no input pair {PAIR_DEV}... in {PAIR_INSTS}, or its devices differ")
+    # the input pair with its joins, as the common-centroid island
+    sides = [[d for d in flat if d["inst"] == i and d["leaf"].startswith("xmp")] for i in ("xfp", "xfm")]
+    if not all(sides) or any(len({(d["d"], d["g"], d["s"], d["w"], d["l"]) for d in s}) != 1 for s in sides):
+        raise SystemExit("no input pair xmp... in xfp and xfm, or its devices differ")
     pair = [dict(s[0], w=sum(d["w"] for d in s), w_each=s[0]["w"]) for s in sides]
-    devs = [d for d in devs if d not in sides[0] + sides[1]]
-
-    # map each net to its mirrored mate
-    mate = {}
-    for ip, im in zip(pside, mside):
-        for a, b in zip([d for d in devs if d["inst"] == ip], [d for d in devs if d["inst"] == im]):
-            for t in "dgs":
-                mate.setdefault(a[t], b[t])
-                mate.setdefault(b[t], a[t])
-
-    # plan rows: nfets with the substrate tap, pfets with the n-well tap
-    rows = {}
-    for kind, supply in (("n", vss), ("p", vdd)):
-        mine = [d for d in devs if d["kind"] == kind]
-        pick = lambda names: [island(d) for n in names for d in mine if d["inst"] == n]
-        centre = pair_island(pair[0], pair[1]) if kind == pair[0]["kind"] else None
-        every = pick(insts) + ([centre] if centre else [])
-        rows[kind] = {"supply": supply, "wfm": max(i["wf"] for i in every),
-                      "lev": max(len(levels_of(i)) for i in every),
-                      "groups": (pick(left), pick(pside), centre, pick(mside), pick(right))}
-
-    # find every column's x with a dry run; tap columns at the left end
-    probe = Drawer()
-    spans = [probe.draw_row(*row["groups"], 0) for row in rows.values()]
-    x_lo, x_hi = min(s[0] for s in spans) - 600, max(s[1] for s in spans) + 300
-    cols = {k: [(n, x) for n, x, _ in probe.cols[k]] + [(rows[k]["supply"], x_lo + 300)]
-            for k in rows}
-    both = sorted({n for n, _ in cols["n"]} & {n for n, _ in cols["p"]})
-
-    # pick met3 slots for nets in both rows, mates mirrored about the axis
-    slot, taken = {}, set()
-    for n in both:
-        if n in slot:
+    joins = [d for d in flat if d["inst"] == "xdeg"]
+    centre, taken = pr.pair_island(pair[0], pair[1], joins)
+    if len(taken) != len(joins):
+        raise SystemExit("every join must sit in the pair as a boundary finger")
+    centre["gc"] = 300
+
+    # place the rows
+    rows = {"R1": Row("n", False, False, "vss", True), "R2": Row("p", True, True, "vdd", True),
+            "R3": Row("p", False, False, "vdd"), "R4": Row("n", True, True, "vss")}
+    r3 = rows["R3"]
+    pw = pr.width_of(centre)
+    ml = pr.margins(centre)[0]
+    dw = pw - ml - pr.margins(centre)[1]
+    x_pair = -(ml + dw // 2) // 5 * 5
+    r3.items.append((centre, x_pair, False))
+    pair_end = max(-x_pair, x_pair + pw)
+    # the pair is the centre of R3: its sides start past the pair's end
+    r3.place(devs, [("gap", 2 * pair_end, "pair")], R3_SIDE)
+    spans = [rows["R1"].place(devs, LOGIC_CENTRE, LOGIC_SIDE), rows["R2"].place(devs, LOGIC_CENTRE, LOGIC_SIDE),
+             rows["R4"].place(devs, R4_CENTRE, R4_SIDE,
+                                at={"pair": pair_end + 340, "riser": -rows["R2"].gaps["riser_p"][0] + 450})]
+    spans.append((min(x for _, x, _ in r3.items), max(x + pr.width_of(i) for i, x, _ in r3.items)))
+    placed = [n for r in rows.values() for i, _, _ in r.items for n in i["name"].split("+")]
+    missing = set(devs) - set(placed) - {d["name"] for s in sides for d in s} - {d["name"] for d in joins}
+    if missing or len(placed) != len(set(placed)):
+        raise SystemExit(f"devices not placed once: {sorted(missing) or placed}")
+    half = max(max(-a, b) for a, b in spans) + 1200
+    x_lo, x_hi = -half, half
+
+    # stack the rows bottom to top (see the docstring)
+    dr = pr.Drawer()
+    nc1, nc3 = len(C1_LEVELS), len(C3_LEVELS)
+    gate_reach = lambda r: GY0 + (r.levels() - 1) * GP + 165
+    y = {"T0": 0}
+    y["R1"] = y["T0"] + 910 + rows["R1"].wfm()
+    y["Ti1"] = y["R1"] + gate_reach(rows["R1"]) + 200
+    y["C1"] = y["Ti1"] + 55                     # the first track over the inner tap
+    y["Ti2"] = y["C1"] + 150 + (nc1 - 1) * TP + 300
+    y["R2"] = y["Ti2"] + 610 + gate_reach(rows["R2"])
+    y["T1"] = y["R2"] + rows["R2"].wfm() + 500
+    y["C2"] = y["T1"] + 720
+    y["R3"] = y["C2"] + 150 + (len(C2_LEVELS) - 1) * TP + 300 + rows["R3"].wfm()
+    y["Ti3"] = y["R3"] + gate_reach(r3) + 200
+    y["C3"] = y["Ti3"] + 55
+    y["Ti4"] = y["C3"] + 150 + (nc3 - 1) * TP + 300
+    y["R4"] = y["Ti4"] + 610 + gate_reach(rows["R4"])
+    y["T2"] = y["R4"] + rows["R4"].wfm() + 500
+    track_y = lambda ch, lv: y[ch] + 150 + lv * TP
+
+    # draw the islands; supply strips reach their outer tap on li, a stack's middle strip
+    # (a net of one island's strips only) needs no contact, the pair's sources land downwards
+    outer = {"R1": "T0", "R2": "T1", "R3": "T1", "R4": "T2"}
+    c2_nets = {n for row in C2_LEVELS for n in row}
+    strips = [(i["name"], n) for r in rows.values() for i, _, _ in r.items for n in i["strips"]]
+    gates = {g for r in rows.values() for i, _, _ in r.items for g in i["gates"]}
+    local = {n for _, n in strips if [s for s in strips if s[1] == n] and n not in gates and n not in ports
+             and len({a for a, m in strips if m == n}) == 1}
+    terms, supply_x = {}, []
+    for rn, row in rows.items():
+        end = lambda n: 0 if n in local or n == row.supply else -1 if rn == "R3" and n in c2_nets else 1
+        for isl, x0, mirror in row.items:
+            for t in dr.draw_island(isl, x0, y[rn], mirror, row.flip, end, local):
+                if t["net"] == row.supply and not t["gate"]:
+                    ty = y[outer[rn]] + 205
+                    dr.box("li", t["x"] - 85, min(t["mid"], ty), t["x"] + 85, max(t["mid"], ty))
+                    supply_x += [t["x"]] if rn == "R1" else []
+                elif t["net"] in local:
+                    if [m for _, m in strips].count(t["net"]) > 1:
+                        raise SystemExit(f"{t['net']}: two strips of one island need a wire")
+                elif t["net"] in ("vdd", "vss"):
+                    raise SystemExit(f"{isl['name']}: {t['net']} on a gate or in the wrong row")
+                else:
+                    terms.setdefault(t["net"], []).append(dict(t, row=rn))
+        # implants, lvtn and npc over the row's diffusion and gate contacts
+        y0, wfm, s = y[rn], row.wfm(), (-1 if row.flip else 1)
+        dr.box("nsdm" if row.kind == "n" else "psdm", x_lo, y0 - s * (wfm + 300), x_hi, y0 + s * 200)
+        dr.box("lvtn", x_lo + 400, y0 - s * (wfm + 300), x_hi - 100, y0 + s * 200)
+        dr.box("npc", x_lo + 400, y0 + s * (GY0 - 185), x_hi - 100, y0 + s * (GY0 + row.levels() * GP - 255))
+
+    # taps: outer ones with met1 rails, inner ones on li where met1 columns cross them
+    for name, kind, rail in (("T0", "n", True), ("Ti1", "n", False), ("Ti2", "p", True), ("T1", "p", True),
+                             ("Ti3", "p", False), ("Ti4", "n", True), ("T2", "n", True)):
+        dr.draw_tap(kind, x_lo, x_hi, y[name], rail)
+    dr.box("nwell", x_lo - 200, y["Ti2"] - 200, x_hi + 200, y["Ti3"] + 610)
+    # join the taps of one supply at both ends: met1 beside the rows, met2 for vss past T1
+    for x in (x_lo + 300, x_hi - 300):
+        for a, b in (("T0", "Ti1"), ("Ti2", "T1"), ("T1", "Ti3"), ("Ti4", "T2")):
+            dr.box("met1", x - 125, y[a] + 40, x + 125, y[b] + 370)
+            for t in (a, b):
+                if t in ("Ti1", "Ti3"):
+                    dr.sq("mcon", x, y[t] + 205, 170)
+        dr.box("met2", x - 150, y["T0"] + 40, x + 150, y["T2"] + 370)
+        for t in ("T0", "T2"):
+            dr.sq("via", x, y[t] + 205, 150)
+
+    # tracks: each net's extent over its landings and risers, mates mirrored
+    channel_of = lambda t: "C2" if t["row"] == "R3" and t["net"] in c2_nets else \
+        {"R1": "C1", "R2": "C1", "R3": "C3", "R4": "C3"}[t["row"]]
+    riser_x = {}
+    for net, (gap, dx) in RISERS.items():
+        for s, n in (("p", net), ("m", dict(MATES).get(net) or {v: k for k, v in MATES}.get(net) or net)):
+            lo, hi = rows["R2"].gaps[f"{gap}_{s}"]
+            riser_x.setdefault(n, []).append((lo + hi) // 2 + (dx if s == "p" else -dx))
+        if abs(min(abs(x) for x in riser_x[net])) < pair_end + 500:
+            raise SystemExit(f"{net}: its riser would pass over the input pair")
+    mate = dict(MATES + [(b, a) for a, b in MATES])
+    levels = {"C1": C1_LEVELS, "C2": C2_LEVELS, "C3": C3_LEVELS}
+    ext, lvl = {}, {}
+    for ch, table in levels.items():
+        for k, row in enumerate(table):
+            for net in row:
+                if ":" in net:
+                    continue
+                base, _, side = net.partition("@")
+                xs = [t["x"] for t in terms.get(base, []) if channel_of(t) == ch] + riser_x.get(base, [])
+                xs = [x for x in xs if not side or (x < 0) == (side == "p")]
+                if not xs:
+                    raise SystemExit(f"{net}: no landing in {ch}")
+                ext[ch, net], lvl[ch, net] = (min(xs) - 300, max(xs) + 300), k
+        for (c, net), (a, b) in list(ext.items()):
+            if c == ch and (ch, mate.get(net)) in ext:
+                ma, mb = ext[ch, mate[net]]
+                ext[ch, net] = (min(a, -mb), max(b, -ma))
+        for k, row in enumerate(table):
+            for net in row:
+                if ":" in net:
+                    sup, over = net.split(":")
+                    if "&" in over:     # where the nets named overlap
+                        spans = [ext[ch, n] for n in over.split("&")]
+                        ext[ch, net] = (max(a for a, _ in spans), min(b for _, b in spans))
+                    else:
+                        xs = [e for n in over.split(",") for e in ext[ch, n]]
+                        ext[ch, net] = (min(xs), max(xs))
+                    lvl[ch, net] = k
+    if "DIGOTA_SPANS" in os.environ:
+        for (c, n), (a, b) in sorted(ext.items(), key=lambda kv: (kv[0][0], kv[1])):
+            print(f"{c} {n:18s} {a / 1000:8.2f} {b / 1000:8.2f}  level {lvl[c, n]}")
+    # every net with landings in a channel has a track there, and tracks of one level stay apart
+    def key(ch, net, x):
+        """Gives the track a landing at x joins: the net's own, or its side's."""
+        return net if (ch, net) in ext else f"{net}@{'p' if x < 0 else 'm'}"
+
+    for net, ts in terms.items():
+        for t in ts:
+            if (channel_of(t), key(channel_of(t), net, t["x"])) not in ext:
+                raise SystemExit(f"{net}: no track in {channel_of(t)}")
+    for ch, table in levels.items():
+        for k, row in enumerate(table):
+            spans = sorted(ext[ch, n] for n in row)
+            if any(a[1] + 300 > b[0] for a, b in zip(spans, spans[1:])):
+                raise SystemExit(f"{ch} level {k}: tracks {row} overlap")
+    for (ch, net), (a, b) in ext.items():
+        ty = track_y(ch, lvl[ch, net])
+        dr.box("met2", a, ty - 150, b, ty + 150)
+
+    # landings: R1 and R3 on met1 from below, R2 and R4 on met3 from above; a mate's column
+    # runs on to its twin's track when that is farther
+    for net, ts in terms.items():
+        for t in ts:
+            ch = channel_of(t)
+            ty = track_y(ch, lvl[ch, key(ch, net, t["x"])])
+            own = lvl[ch, key(ch, net, t["x"])]
+            far = track_y(ch, own if net in UNEXTENDED else lvl.get((ch, mate.get(net)), own))
+            x = t["x"]
+            if not rows[t["row"]].met3:
+                dr.box("met1", x - 130, min(t["lo"], ty - 160, far - 160), x + 130, max(t["hi"], ty + 160, far + 160))
+                dr.sq("via", x, ty, 150)
+            else:
+                ys = t["lo"] + 145
+                dr.box("met1", x - 130, min(t["lo"], ys - 160), x + 130, max(t["hi"], ys + 160))
+                dr.sq("via", x, ys, 150)
+                dr.sq("met2", x, ys, 370)
+                dr.sq("via2", x, ys, 200)
+                dr.box("met3", x - M3W // 2, min(ty, far) - 170, x + M3W // 2, ys + 170)
+                dr.sq("via2", x, ty, 200)
+    # risers: met3 from the C3 track to the C1 track, mates from the farther ends
+    for net, xs in riser_x.items():
+        m = mate.get(net, net)
+        for x in xs:
+            top = max(track_y("C3", lvl["C3", key("C3", n, x)]) for n in (net, m))
+            bot = min(track_y("C1", lvl["C1", key("C1", n, x)]) for n in (net, m))
+            dr.box("met3", x - M3W // 2, bot - 170, x + M3W // 2, top + 170)
+            for ch in ("C1", "C3"):
+                dr.sq("via2", x, track_y(ch, lvl[ch, key(ch, net, x)]), 200)
+    # supply tracks: tied on met1 to Ti1 below in C1, to T1 below in C2, to Ti4 above in C3
+    for (ch, net), (a, b) in ext.items():
+        if ":" not in net:
             continue
-        m = mate.get(n) if mate.get(n) in both and mate.get(n) != n else None
-        xs = [x for k in rows for q, x in cols[k] if q == n]
-        want = round(sum(xs) / len(xs) / M3P)
-        for k in sorted(range(want - 60, want + 61), key=lambda k: (abs(k - want), k)):
-            need = {k, -k} if m else {k}
-            if (m and k == 0) or need & taken or not x_lo + 600 < k * M3P < x_hi - 300:
-                continue
-            taken |= need
-            slot[n] = k * M3P
-            if m:
-                slot[m] = -k * M3P
-            break
+        ty = track_y(ch, lvl[ch, net])
+        tap = {"C1": "Ti1", "C2": "T1", "C3": "Ti4"}[ch]
+        if ch == "C2":
+            # beside the pair's drain strips, whose columns leave upwards
+            xs = [t["x"] for ts in terms.values() for t in ts if t["row"] == "R3" and t["net"] in ("fp", "fm")]
+        elif ch == "C1":
+            # over R1's vss strips: no column leaves them
+            xs = supply_x
         else:
-            raise SystemExit(f"no met3 slot left for {n}")
-
-    # pack each channel's tracks, one a net, left edge first
-    for kind, row in rows.items():
-        ext = {}
-        for n, x in cols[kind] + [(n, slot[n]) for n in both]:
-            ext.setdefault(n, []).append(x)
-        row["ext"] = {n: (min(xs) - 300, max(xs) + 300) for n, xs in ext.items()}
-        ends, row["level"] = [], {}
-        for n in sorted(ext, key=lambda n: row["ext"][n]):
-            if n in row["level"]:
-                continue
-            # keep a net and its mirrored mate on neighbouring levels, over both their spans
-            group = [n] + [m for m in [mate.get(n)] if m in ext and m != n]
-            a = min(row["ext"][m][0] for m in group)
-            b = max(row["ext"][m][1] for m in group)
-            lv = next(i for i in range(len(ends) + 1)
-                      if all(i + j >= len(ends) or ends[i + j] + 300 <= a for j in range(len(group))))
-            ends += [0] * max(0, lv + len(group) - len(ends))
-            for j, m in enumerate(group):
-                ends[lv + j], row["level"][m] = b, lv + j
-
-    # stack bottom to top: tap, nfets, channel, tap, pfets, channel
-    dr, y = Drawer(), 0
-    for kind, row in rows.items():
-        row["tap"], row["y"] = y + 300, y + 1210 + row["wfm"]
-        row["ch"] = row["y"] + GY0 + (row["lev"] - 1) * GP + 385
-        row["c"] = {n: row["ch"] + 150 + lv * TP for n, lv in row["level"].items()}
-        y = row["ch"] + (max(row["level"].values()) + 1) * TP + 150
-        dr.draw_row(*row["groups"], row["y"])
-        dr.draw_tap(kind, x_lo, x_hi, row["tap"])
-        dr.cols[kind].append((row["supply"], x_lo + 300, row["tap"] + 40))
-
-    # draw met1 columns with their vias, tracks and via2s
-    for kind, row in rows.items():
-        for net, x, y0 in dr.cols[kind]:
-            dr.box("met1", x - 130, y0, x + 130, row["c"][net] + 160)
-            dr.sq("via", x, row["c"][net], 150)
-        for net in both:
-            dr.sq("via2", slot[net], row["c"][net], 200)
-        for net, (a, b) in row["ext"].items():
-            dr.box("met2", a, row["c"][net] - 150, b, row["c"][net] + 150)
-    # join each net's two tracks on met3
-    for net in both:
-        dr.box("met3", slot[net] - 200, rows["n"]["c"][net] - 200,
-               slot[net] + 200, rows["p"]["c"][net] + 200)
-
-    # cover rows: implants, lvtn, npc, n-well
-    for kind, row in rows.items():
-        y, bot = row["y"], row["y"] - row["wfm"] - 300
-        dr.box("nsdm" if kind == "n" else "psdm", x_lo, bot, x_hi, y + 200)
-        dr.box("lvtn", x_lo + 400, bot, x_hi - 100, y + 200)
-        dr.box("npc", x_lo + 400, y + GY0 - 185, x_hi - 100, y + GY0 + row["lev"] * GP - 255)
-    p = rows["p"]
-    dr.box("nwell", x_lo - 200, p["tap"] - 200, x_hi + 200, p["y"] + 200)
-
-    # label digota's nets on their tracks
-    for net in top_nets:
-        kind = "n" if net in rows["n"]["c"] else "p"
-        if net not in rows[kind]["c"]:
-            raise SystemExit(f"{net}: no terminal to label")
-        x = rows[kind]["ext"][net][0] + 150
-        dr.top.shapes(dr.idx["met2_label"]).insert(db.Text(net, x, rows[kind]["c"][net]))
-
-    # write the GDS and print the area
+            # over the pair's sources, whose columns land downwards, in C2
+            xs = [t["x"] for ts in terms.values() for t in ts if channel_of(t) == "C2"]
+        xs = [x for x in xs if a + 300 <= x <= b - 300]
+        if not xs:
+            raise SystemExit(f"{net} in {ch}: no free x to tie it to its tap")
+        x = min(xs, key=abs)
+        dr.box("met1", x - 130, min(ty, y[tap] + 205) - 160, x + 130, max(ty, y[tap] + 205) + 160)
+        dr.sq("via", x, ty, 150)
+        if tap == "Ti1":
+            dr.sq("mcon", x, y[tap] + 205, 170)
+
+    # labels: ports on their tracks, supplies on their rails
+    for net in ports:
+        if net in ("vdd", "vss"):
+            dr.label("met1_label", net, x_lo + 1000, y["T1" if net == "vdd" else "T0"] + 205)
+            continue
+        ch = next(c for c in ("C1", "C3") if (c, net) in ext)
+        dr.label("met2_label", net, ext[ch, net][0] + 150, track_y(ch, lvl[ch, net]))
+
     pathlib.Path(gds).parent.mkdir(parents=True, exist_ok=True)
     dr.layout.write(gds)
     bb = dr.top.dbbox()
-    print(f"{n_devs} devices, {len(set(n for r in rows.values() for n in r['c']))} nets")
+    print(f"{len(flat)} devices, {len(terms) + 2} nets")
     print(f"digota: {bb.width():.2f} x {bb.height():.2f} um, area_um2 = {bb.area():.1f}")
 
 
diff --git a/layout/primitives.py b/layout/primitives.py
new file mode 100644
index 0000000..691cecc
--- /dev/null
+++ b/layout/primitives.py
@@ -0,0 +1,393 @@
+# Drawing primitives of the DIGOTA core layout
+"""Reads the cells and draws device islands, taps and vias with klayout.db shapes.
+
+The placements and wires of the core are in layout/digota_layout.py; this module only knows
+devices: it reads cells/*.spice, flattens digota into transistors with their sizes, builds
+islands (one device as its fingers, a chain of devices sharing strips, the interdigitated input
+pair) and draws them with their contacts. Each drawn island gives its terminals: one met1 landing
+a source/drain strip or gate column, with the net it carries.
+"""
+
+import math
+import os
+import pathlib
+import re
+import klayout.db as db
+
+ROOT = pathlib.Path(__file__).resolve().parent.parent
+TOP = "digota"
+PAIR_INSTS, PAIR_DEV = ("xfp", "xfm"), "xmp"
+MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}
+
+# GDS layers (sky130A.lyt, magic tech calma table)
+LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
+          "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
+          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
+          "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
+          "met1_label": (68, 5), "met2_label": (69, 5)}
+
+# geometry in nm, from the kit's rules
+SD = 290        # source/drain strip: licon 170 + 2 x 60 (licon.5c, licon.11)
+GY0 = 345       # first gate contact level above diff (licon.9 + psdm.5a: 235 to pdiff)
+GP = 440        # pitch of gate contact levels (li.3, poly.2)
+GCP = 440       # pitch of gate columns beside an island (m1.2)
+GAP = 340       # space between island footprints (difftap.3, m1.2)
+TP = 560        # met2 track pitch: 300 wide, 260 apart (m2.2, via2.4)
+WF_MAX = 4000   # widest finger; wider devices are split into equal fingers
+WARNED = set()
+
+
+def value(text):
+    """Reads a SPICE number, with an optional scale suffix."""
+    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
+    text = text.lower()
+    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
+
+
+def parse_cells():
+    """Reads every .subckt block of cells/*.spice."""
+    subckts = {}
+    for path in sorted((ROOT / "cells").glob("*.spice")):
+        lines = []
+        # join continuations, drop comments
+        for raw in path.read_text().splitlines():
+            line = raw.split(";")[0].split(" $")[0].strip()
+            if line.startswith("+") and lines:
+                lines[-1] += " " + line[1:]
+            elif line and not line.startswith("*"):
+                lines.append(line)
+        cur = None
+        for line in lines:
+            tok = line.split()
+            if tok[0].lower() == ".subckt":
+                cur = subckts[tok[1]] = {"ports": [t for t in tok[2:] if "=" not in t], "elems": []}
+            elif tok[0].lower() == ".ends":
+                cur = None
+            elif cur is not None:
+                cur["elems"].append(tok)
+    return subckts
+
+
+def flatten(subckts, cell, pins, path, top_inst, out):
+    """Lists the transistors under one instance, nets renamed x1/n -> x1_n."""
+    sub = subckts[cell]
+    local = dict(zip(sub["ports"], pins))
+    for tok in sub["elems"]:
+        name = tok[0].lower()
+        if not name.startswith("x"):
+            raise SystemExit(f"{cell}: {tok[0]}: only transistors and subcircuits can be drawn")
+        args = [t for t in tok[1:] if "=" not in t]
+        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
+        nets = [local.setdefault(n, f"{path}_{n}" if path else n) for n in args[:-1]]
+        full = f"{path}_{name}" if path else name
+        if args[-1] in subckts:
+            flatten(subckts, args[-1], nets, full, top_inst or name, out)
+        elif args[-1] in MODELS:
+            if len(nets) != 4 or float(params.get("nf", 1)) != 1:
+                raise SystemExit(f"{cell}: {name}: four terminals and no nf expected")
+            w = value(params["w"]) * float(params.get("m", 1))
+            out.append({"name": full, "leaf": name, "inst": top_inst or name,
+                        "kind": MODELS[args[-1]], "d": nets[0], "g": nets[1], "s": nets[2],
+                        "b": nets[3], "w": round(w * 1000), "l": round(value(params["l"]) * 1000)})
+        else:
+            raise SystemExit(f"{cell}: {name}: unknown model or cell {args[-1]}")
+    return out
+
+
+def fingers(w, step=1):
+    """Splits a width into equal fingers of at most WF_MAX, a multiple of step, on a 10 nm grid."""
+    nf = step * math.ceil(w / WF_MAX / step)
+    return nf, round(w / nf / 10) * 10
+
+
+def bin_of(model, w):
+    """Gives the kit's width bin (nm) that holds w for one model, from its tt model file."""
+    path = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
+            / "sky130A/libs.ref/sky130_fd_pr/spice" / f"{model}__tt.pm3.spice")
+    pairs = re.findall(r"wmin = (\S+) wmax = (\S+)", path.read_text())
+    return next(((a, b) for a, b in sorted({(round(float(a) * 1e9), round(float(b) * 1e9))
+                                            for a, b in pairs}) if a <= w <= b), None)
+
+
+def warn_bins(dev, wf):
+    """Warns when the drawn fingers fall in another model bin than the schematic's width."""
+    model = next(m for m, k in MODELS.items() if k == dev["kind"])
+    w = dev.get("w_each", dev["w"])
+    if bin_of(model, wf) != bin_of(model, w) and dev["name"] not in WARNED:
+        WARNED.add(dev["name"])
+        print(f"warning: {dev['name']}: fingers of {wf / 1000:g} um use another model bin "
+              f"than w = {w / 1000:g} um; the extracted netlist simulates the fingers")
+
+
+def island(dev):
+    """Makes one device's island: strip nets left to right and finger gate nets."""
+    nf, wf = fingers(dev["w"])
+    warn_bins(dev, wf)
+    strips = [dev["s"] if j % 2 == 0 else dev["d"] for j in range(nf + 1)]
+    return {"name": dev["name"], "kind": dev["kind"], "l": dev["l"], "wf": wf,
+            "strips": strips, "gates": [dev["g"]] * nf, "dummy": [False] * nf}
+
+
+def spread(n, weights):
+    """Splits n units into blocks in proportion to palindromic weights, the sizes a palindrome.
+
+    Gives None when no palindrome of positive sizes sums to n.
+    """
+    k, total = len(weights), sum(weights)
+    sizes = [max(1, n * w // total) for w in weights[:k // 2]]
+    rest = n - 2 * sum(sizes)
+    if k % 2:
+        return sizes + [rest] + sizes[::-1] if rest >= 1 else None
+    # an even count of blocks: what is left goes out in pairs, from the middle outwards
+    if rest < 0 or rest % 2:
+        return None
+    for i in range(rest // 2):
+        sizes[-1 - i % len(sizes)] += 1
+    return sizes + sizes[::-1]
+
+
+def pair_blocks(n, j):
+    """Orders the pair's units as blocks A B A ... B A of 2 j + 1, a palindrome of sizes.
+
+    The outer blocks of A are half the inner ones (ABBA ABBA ... at j = n / 2), so both sides
+    have one centroid. Gives [(side, units)], or None when n units a side do not fit.
+    """
+    a = spread(n, [1] + [2] * (j - 1) + [1])
+    b = spread(n, [1] * j)
+    if a is None or b is None:
+        return None
+    return [("AB"[i % 2], (a if i % 2 == 0 else b)[i // 2]) for i in range(2 * j + 1)]
+
+
+def pair_island(a, b, joins):
+    """Interdigitates two devices in two-finger units, a dummy at each end.
+
+    Each dummy has gate, source and drain on the source next to it, so it carries no current.
+    With a common source the units go ABBA...; with a source a side, each boundary between the
+    sides is a finger of joins (devices between the two sources, as wide as a finger), or a
+    diffusion break when the joins do not fit. Gives the island and the joins it took.
+    """
+    if (a["w"], a["l"], a["w_each"]) != (b["w"], b["l"], b["w_each"]):
+        raise SystemExit("the input pair needs equal sizes")
+    # draw each device as its own fingers, so that both netlists list the same devices
+    nf_each, wf = fingers(a["w_each"])
+    n = a["w"] // a["w_each"] * nf_each // 2
+    if 2 * n * wf != a["w"] or n % 2 or wf < 420:
+        raise SystemExit("the input pair needs an even count of two-finger units a side")
+    warn_bins(a, wf)
+    sa, sb = a["s"], b["s"]
+    fit, seps, blocks = [], [], None
+    if sa != sb:
+        # each join finger sits between the sides, like gates on mirrored boundaries
+        fit = [d for d in joins if {d["d"], d["s"]} == {sa, sb} and d["kind"] == a["kind"]
+               and d["l"] == a["l"] and d["w"] % wf == 0]
+        seps = sorted((d["g"] for d in fit for _ in range(d["w"] // wf)))
+        blocks = pair_blocks(n, len(seps) // 2) if len(seps) % 2 == 0 and seps else None
+        if blocks is None:
+            fit, seps = [], []
+            if a["l"] < 270:   # difftap.3 across the break
+                raise SystemExit("the input pair is too short for diffusion breaks")
+    blocks = blocks or pair_blocks(n, n // 2)
+    # mirrored boundaries take the same gate net
+    k = len(blocks) - 1
+    order = [i for p in range(k // 2) for i in (p, k - 1 - p)]
+    at = dict(zip(order, seps)) if seps else {}
+    strips, gates, text = [sa, sa], [sa], ["D"]
+    for i, (side, units) in enumerate(blocks):
+        dev = a if side == "A" else b
+        if i and dev["s"] != strips[-1]:
+            # change sources across a join finger or a diffusion break (None)
+            gates.append(at.get(i - 1))
+            strips.append(dev["s"])
+            text.append("J" if gates[-1] else "|")
+        for _ in range(units):
+            strips += [dev["d"], dev["s"]]
+            gates += [dev["g"], dev["g"]]
+        text.append(side * units)
+    src = strips[-1]
+    strips.append(src)
+    gates.append(src)
+    dummy = [True] + [False] * (len(gates) - 2) + [True]
+    print(f"input pair: {' '.join(t for t in text if t)} D, units of two fingers of "
+          f"{wf / 1000:g} um")
+    isl = {"name": "pair", "kind": a["kind"], "l": a["l"], "wf": wf,
+           "strips": strips, "gates": gates, "dummy": dummy}
+    return isl, fit
+
+
+def levels_of(isl):
+    """Orders an island's gate nets, signal first and dummies last."""
+    levels = []
+    for g, _ in sorted(zip(isl["gates"], isl["dummy"]), key=lambda t: t[1]):
+        levels += [g] if g not in levels and g is not None else []
+    return levels
+
+
+def tied(isl, g):
+    """Tells whether a gate level holds dummies only, each tied to its outer strip of that net."""
+    ends = [i for i, h in enumerate(isl["gates"]) if h == g]
+    return all(isl["dummy"][i] and isl["strips"][i if i == 0 else i + 1] == g for i in ends) \
+        and all(i in (0, len(isl["gates"]) - 1) for i in ends)
+
+
+def gate_columns(isl):
+    """Places each gate level's column: side 0 left or 1 right of the island and slot, or None.
+
+    Signal levels alternate left and right; a level of end dummies tied to their outer strips
+    needs no column.
+    """
+    cols, used = [], [0, 0]
+    for g in levels_of(isl):
+        if tied(isl, g):
+            cols.append(None)
+            continue
+        side = 0 if used[0] <= used[1] else 1
+        cols.append((side, used[side]))
+        used[side] += 1
+    return cols, used
+
+
+def gate_rows(isl):
+    """Gives each gate net's contact row above the diffusion, 0 nearest.
+
+    A net's li strap runs from its column to its farthest finger; nets whose straps do not
+    overlap share a row, so a stack of two gates with columns on either side needs one row.
+    """
+    nf, rows, spans = len(isl["gates"]), {}, []
+    for g, place in zip(levels_of(isl), gate_columns(isl)[0]):
+        idx = [i for i, h in enumerate(isl["gates"]) if h == g]
+        span = (min(idx), max(idx)) if place is None else \
+            (-1 - place[1], max(idx)) if place[0] == 0 else (min(idx), nf + place[1])
+        k = 0
+        while any(r == k and not (span[1] < a or b < span[0]) for r, (a, b) in spans):
+            k += 1
+        rows[g] = k
+        spans.append((k, span))
+    return rows
+
+
+def margins(isl):
+    """Gives the widths of the gate columns left and right of an island's diffusion."""
+    side = lambda k: 130 + isl.get("gc", 300) + (k - 1) * GCP if k else 0
+    return tuple(side(n) for n in gate_columns(isl)[1])
+
+
+def width_of(isl):
+    """Gives an island's footprint width."""
+    ml, mr = margins(isl)
+    return ml + mr + (len(isl["gates"]) + 1) * SD + len(isl["gates"]) * isl["l"]
+
+
+
+class Drawer:
+    """Holds the top cell; draws boxes, islands and taps."""
+
+    def __init__(self):
+        self.layout = db.Layout()
+        self.layout.dbu = 0.001
+        self.top = self.layout.create_cell(TOP)
+        self.idx = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
+
+    def box(self, layer, x1, y1, x2, y2):
+        self.top.shapes(self.idx[layer]).insert(
+            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
+
+    def sq(self, layer, x, y, size):
+        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
+
+    def label(self, layer, net, x, y):
+        self.top.shapes(self.idx[layer]).insert(db.Text(net, x, y))
+
+    def draw_island(self, isl, x0, y0, mirror=False, flip=False, end=lambda net: 1, local=None):
+        """Draws one island, its footprint's left edge at x0 and its diffusion's gate edge at y0.
+
+        Gates leave the diffusion upwards, or downwards when flip. Each strip's li runs its whole
+        length; its one mcon sits at the end that end(net) names: 1 the gate side, -1 the other,
+        0 none (a strip joined on li alone, or left bare when its net is in local). Gives the terminals: for each contacted strip and
+        each gate column, its net, x and the y span its met1 must cover.
+        """
+        L, wf, nf, levels = isl["l"], isl["wf"], len(isl["gates"]), levels_of(isl)
+        row = gate_rows(isl)
+        ml, gc = margins(isl)[0], isl.get("gc", 300)
+        dw = (nf + 1) * SD + nf * L
+        width = width_of(isl)
+        X = (lambda x: x0 + width - x) if mirror else (lambda x: x0 + x)
+        Y = (lambda y: y0 - y) if flip else (lambda y: y0 + y)
+        box = lambda layer, x1, y1, x2, y2: self.box(layer, X(x1), Y(y1), X(x2), Y(y2))
+        sq = lambda layer, x, y, size: self.sq(layer, X(x), Y(y), size)
+        span = lambda a, b: (min(Y(a), Y(b)), max(Y(a), Y(b)))
+        terms = []
+
+        # draw diffusion, split where a gate is None (a diffusion break)
+        cuts = [0] + [i + 1 for i, g in enumerate(isl["gates"]) if g is None] + [nf + 1]
+        for c0, c1 in zip(cuts, cuts[1:]):
+            box("diff", ml + c0 * (SD + L), -wf, ml + c1 * (SD + L) - L, 0)
+        # contact each source/drain strip: a strip that lands on metal has one licon and mcon at
+        # the end its column leaves from (at nanoamperes the diffusion carries the current along
+        # the finger), a strip joined on li to a tap is contacted along its length, and a stack's
+        # middle strip not at all
+        n_lic = max(1, (wf - 120 + 170) // 340)
+        for j, net in enumerate(isl["strips"]):
+            cx = ml + j * (SD + L) + SD // 2
+            e, half = end(net), max(n_lic * 170 - 5, 200)
+            if e:
+                my = -wf // 2 + e * (wf // 2 - 145) if wf >= 420 else -wf // 2
+                sq("licon", cx, my, 170)
+                box("li", cx - 85, my - 185, cx + 85, my + 185)
+                sq("mcon", cx, my, 170)
+            else:
+                my = -wf // 2
+                if local is None or net not in local:
+                    for k in range(n_lic):
+                        sq("licon", cx, -wf // 2 + (2 * k - n_lic + 1) * 170, 170)
+                    box("li", cx - 85, -wf // 2 - half, cx + 85, -wf // 2 + half)
+            lo, hi = span(my - 145, my + 145)
+            terms.append({"net": net, "x": X(cx), "lo": lo, "hi": hi, "gate": False,
+                          "mid": Y(-wf // 2), "isl": isl["name"], "contact": bool(e)})
+        # draw gate fingers up to their level, with pads, fills and licons
+        pad = max(L, 270)
+        fx = [ml + (i + 1) * SD + i * L for i in range(nf)]
+        for i, g in enumerate(isl["gates"]):
+            if g is None:
+                continue
+            gy = GY0 + row[g] * GP
+            box("poly", fx[i], -wf - 130, fx[i] + L, gy + 165)
+            box("poly", fx[i] + L // 2 - pad // 2, gy - 165, fx[i] + L // 2 + pad // 2, gy + 165)
+            sq("licon", fx[i] + L // 2, gy, 170)
+            if i + 1 < nf and isl["gates"][i + 1] == g:
+                box("poly", fx[i], gy - 165, fx[i + 1] + L, gy + 165)
+        # strap each gate net on li to its column beside the island
+        for g, place in zip(levels, gate_columns(isl)[0]):
+            gy = GY0 + row[g] * GP
+            if place is None:
+                # tie each end dummy's gate to its outer strip's contacts
+                for i in [i for i in (0, nf - 1) if isl["gates"][i] == g]:
+                    cx = ml + (i + (i > 0)) * (SD + L) + SD // 2
+                    box("li", min(cx, fx[i] + L // 2) - 165, gy - 85,
+                        max(cx, fx[i] + L // 2) + 165, gy + 85)
+                    sq("mcon", cx, gy, 170)
+                    # the strip's met1 carries the tie: stretch its span over the mcon
+                    t = terms[i + (i > 0)]
+                    t["lo"], t["hi"] = min(t["lo"], Y(gy) - 145), max(t["hi"], Y(gy) + 145)
+                continue
+            side, slot = place
+            col = ml - gc - slot * GCP if side == 0 else ml + dw + gc + slot * GCP
+            xs = [fx[i] + L // 2 for i in range(nf) if isl["gates"][i] == g] + [col]
+            box("li", min(xs) - 165, gy - 85, max(xs) + 165, gy + 85)
+            sq("mcon", col, gy, 170)
+            lo, hi = span(gy - 145, gy + 145)
+            terms.append({"net": g, "x": X(col), "lo": lo, "hi": hi, "gate": True,
+                          "mid": Y(gy), "isl": isl["name"]})
+        return terms
+
+    def draw_tap(self, kind, x_lo, x_hi, y, rail=True):
+        """Draws a tap strip with its li, bottom edge at y; with its met1 rail when rail."""
+        self.box("tap", x_lo, y, x_hi, y + 410)
+        for k in range((x_hi - x_lo - 240 + 170) // 340):
+            self.sq("licon", x_lo + 205 + k * 340, y + 205, 170)
+        self.box("li", x_lo + 40, y + 120, x_hi - 40, y + 290)
+        if rail:
+            for k in range((x_hi - x_lo - 160 + 190) // 360):
+                self.sq("mcon", x_lo + 165 + k * 360, y + 205, 170)
+            self.box("met1", x_lo + 40, y + 40, x_hi - 40, y + 370)
+        self.box("psdm" if kind == "n" else "nsdm", x_lo - 200, y - 200, x_hi + 200, y + 610)
diff --git a/layout/wiring.py b/layout/wiring.py
new file mode 100644
index 0000000..f2bc231
--- /dev/null
+++ b/layout/wiring.py
@@ -0,0 +1,82 @@
+# Wiring capacitance of the extracted core
+"""Prints the drawn core's wiring from its extracted netlist: the total, each net's load and the
+P path against the M path.
+
+A net's load is the sum of every extracted capacitor on it (to ground, to a supply or to another
+net). The total counts each capacitor once, without the capacitance between vdd and vss, which
+loads no signal. The extraction is the one sign-off writes
+(signoff run or signoff extract on signoff/digota_core.toml).
+
+    python layout/wiring.py [build/signoff/digota_core/netlists/digota.spice]
+"""
+
+import collections
+import pathlib
+import signal
+import sys
+
+ROOT = pathlib.Path(__file__).resolve().parent.parent
+NETLIST = ROOT / "build/signoff/digota_core/netlists/digota.spice"
+SUPPLIES = {"vdd", "vss"}
+# mates of the P and M paths, then the inputs, which are driven from outside the core
+MATES = [("fp", "fm"), ("p", "m"), ("vspp", "vspm"),
+         ("xrp_n1", "xrm_n1"), ("xrp_n2", "xrm_n2"), ("xrp_rn", "xrm_rn"), ("xrp_nr", "xrm_nr")]
+INPUTS = [("inp", "inm")]
+
+
+def value(text):
+    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
+    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
+    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
+
+
+def read(path):
+    """Gives the capacitors of the top cell as (net a, net b, farads)."""
+    caps = []
+    for line in pathlib.Path(path).read_text().splitlines():
+        tok = line.split()
+        if tok and tok[0][0] in "cC" and len(tok) >= 4:
+            caps.append((tok[1].lower(), tok[2].lower(), value(tok[3])))
+    if not caps:
+        raise SystemExit(f"{path}: no capacitors; extract the core first")
+    return caps
+
+
+def wiring(caps):
+    """Gives the total (fF, each capacitor once, vdd-vss left out) and each net's load (fF)."""
+    load, total = collections.Counter(), 0.0
+    for a, b, c in caps:
+        if {a, b} == SUPPLIES:
+            continue
+        total += c * 1e15
+        for n in {a, b} - {"0"}:
+            load[n] += c * 1e15
+    return total, load
+
+
+def main(path):
+    total, load = wiring(read(path))
+    print(f"wiring from {path}")
+    print(f"total: {total:.1f} fF (every capacitor once, vdd-vss left out)")
+    print()
+    print("| P net | fF | M net | fF | mismatch % |")
+    print("|---|---|---|---|---|")
+    worst = 0.0
+    for p, m in MATES + INPUTS:
+        if p not in load and m not in load:
+            continue
+        a, b = load.get(p, 0.0), load.get(m, 0.0)
+        mis = 100 * abs(a - b) / max(min(a, b), 1e-9)
+        worst = max(worst, mis) if (p, m) in MATES else worst
+        print(f"| {p} | {a:.2f} | {m} | {b:.2f} | {mis:.1f} |")
+    print(f"\nworst mismatch of the P and M paths' mates: {worst:.1f} % (the inputs left out)")
+    print()
+    print("| net | fF |")
+    print("|---|---|")
+    for n, c in load.most_common():
+        print(f"| {n} | {c:.2f} |")
+
+
+if __name__ == "__main__":
+    signal.signal(signal.SIGPIPE, signal.SIG_DFL)   # quiet when piped into head
+    main(sys.argv[1] if len(sys.argv) > 1 else NETLIST)
diff --git a/signoff/digota.toml b/signoff/digota.toml
index 7fd7689..4549858 100644
--- a/signoff/digota.toml
+++ b/signoff/digota.toml
@@ -9,7 +9,7 @@ vdd = 0.45
 temp = 70
 
 [library]
-cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver"]
+cells = ["digota", "fi_stage", "restore_inv", "cm_lut", "rail_driver", "out_driver", "degen"]
 schematic = "cells/{cell}.spice"
 
 # The drawn core: every bench that includes digota simulates its extracted netlist.
diff --git a/tests/faults/layout_dropped_via.patch b/tests/faults/layout_dropped_via.patch
index 940eb23..f074786 100644
--- a/tests/faults/layout_dropped_via.patch
+++ b/tests/faults/layout_dropped_via.patch
@@ -1,17 +1,17 @@
 Deliberate test bug: one via of the layout left out.
-The via2 that joins the pfet channel's track of fp (the P stage output) to its met3 column is
-not drawn, so the pfet terminals on fp are cut off from its nfet terminals. LVS must fail on
-the layout built with this patch applied.
+The via2 that lands the met3 riser of fp (the P stage output) on its track in the logic channel
+is not drawn, so the restore's trip stage is cut off from the input pair's drains. LVS must fail
+on the layout built with this patch applied.
 
 --- a/layout/digota_layout.py
 +++ b/layout/digota_layout.py
-@@ -403,7 +403,8 @@
-             dr.box("met1", x - 130, y0, x + 130, row["c"][net] + 160)
-             dr.sq("via", x, row["c"][net], 150)
-         for net in both:
--            dr.sq("via2", slot[net], row["c"][net], 200)
-+            if (kind, net) != ("p", "fp"):
-+                dr.sq("via2", slot[net], row["c"][net], 200)
-         for net, (a, b) in row["ext"].items():
-             dr.box("met2", a, row["c"][net] - 150, b, row["c"][net] + 150)
-     # join each net's two tracks on met3
+@@ -410,7 +410,8 @@
+             bot = min(track_y("C1", lvl["C1", key("C1", n, x)]) for n in (net, m))
+             dr.box("met3", x - M3W // 2, bot - 170, x + M3W // 2, top + 170)
+             for ch in ("C1", "C3"):
+-                dr.sq("via2", x, track_y(ch, lvl[ch, key(ch, net, x)]), 200)
++                if (net, ch) != ("fp", "C1"):
++                    dr.sq("via2", x, track_y(ch, lvl[ch, key(ch, net, x)]), 200)
+     # supply tracks: tied on met1 to Ti1 below in C1, to T1 below in C2, to Ti4 above in C3
+     for (ch, net), (a, b) in ext.items():
+         if ":" not in net:
diff --git a/tests/test_layout_core.py b/tests/test_layout_core.py
new file mode 100644
index 0000000..ec63fb4
--- /dev/null
+++ b/tests/test_layout_core.py
@@ -0,0 +1,80 @@
+"""The hand-placed core: it draws from the cells, follows their sizes and keeps the pair clear."""
+
+import importlib.util
+import os
+import shutil
+import sys
+
+import pytest
+
+db = pytest.importorskip("klayout.db")
+
+ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
+sys.path.insert(0, os.path.join(ROOT, "layout"))
+import primitives  # noqa: E402
+
+SPEC = importlib.util.spec_from_file_location("digota_layout", os.path.join(ROOT, "layout", "digota_layout.py"))
+digota_layout = importlib.util.module_from_spec(SPEC)
+SPEC.loader.exec_module(digota_layout)
+
+
+def draw(tmp_path, cells_root=None, monkeypatch=None):
+    """Draws the core into tmp_path, from cells_root/cells when given; gives its top cell and layout."""
+    if cells_root is not None:
+        monkeypatch.setattr(primitives, "ROOT", cells_root)
+    gds = tmp_path / "digota.gds"
+    digota_layout.main(str(gds))
+    layout = db.Layout()
+    layout.read(str(gds))
+    return layout.top_cell(), layout
+
+
+def region(top, layout, layer):
+    return db.Region(top.begin_shapes_rec(layout.layer(*primitives.LAYERS[layer])))
+
+
+def test_draws_the_project_core_with_its_ports(tmp_path):
+    top, layout = draw(tmp_path)
+    labels = {s.text.string for name in ("met1_label", "met2_label")
+              for s in top.shapes(layout.layer(*primitives.LAYERS[name])).each() if s.is_text()}
+    assert top.name == "digota" and {"inp", "inm", "out", "vdd", "vss"} <= labels
+
+
+def test_a_size_change_in_the_cells_reaches_the_gds(tmp_path, monkeypatch):
+    (tmp_path / "a").mkdir()
+    top, layout = draw(tmp_path / "a")
+    before = region(top, layout, "diff").area()
+    # widen the vsn rail device from 0.42 to 0.84 um in a copy of the cells
+    copy = tmp_path / "root"
+    shutil.copytree(os.path.join(ROOT, "cells"), copy / "cells")
+    path = copy / "cells" / "rail_driver.spice"
+    text = path.read_text()
+    line = next(l for l in text.splitlines() if l.startswith("xmn "))
+    assert "w=0.42 l=2" in line
+    path.write_text(text.replace(line, line.replace("w=0.42 l=2", "w=0.84 l=2")))
+    (tmp_path / "b").mkdir()
+    top, layout = draw(tmp_path / "b", copy, monkeypatch)
+    after = region(top, layout, "diff").area()
+    # one finger 0.42 um wider: its strips and its gate, 2 x 0.29 + 2 um long
+    assert after - before == 420 * (2 * primitives.SD + 2000)
+
+
+def test_no_signal_metal_over_the_input_pair(tmp_path):
+    top, layout = draw(tmp_path)
+    diff = region(top, layout, "diff")
+    pair = max(diff.each_merged(), key=lambda p: p.bbox().width())
+    box = db.Region(pair.bbox())
+    assert pair.bbox().width() > 20000   # the pair's island, 32 fingers and the joins
+    for layer in ("met2", "met3"):
+        assert (region(top, layout, layer) & box).is_empty(), layer
+
+
+def test_taps_on_both_sides_of_every_row(tmp_path):
+    top, layout = draw(tmp_path)
+    taps = sorted({(p.bbox().bottom, p.bbox().top) for p in region(top, layout, "tap").each_merged()})
+    rows = sorted({(p.bbox().bottom, p.bbox().top) for p in
+                   (region(top, layout, "diff") - region(top, layout, "tap")).each_merged()})
+    for bottom, topy in rows:
+        assert any(t < bottom for _, t in taps) and any(b > topy for b, _ in taps)
+    # four rows between seven tap strips
+    assert len(taps) == 7
diff --git a/tests/test_layout_pair.py b/tests/test_layout_pair.py
new file mode 100644
index 0000000..62a7a27
--- /dev/null
+++ b/tests/test_layout_pair.py
@@ -0,0 +1,88 @@
+"""The layout primitives' input pair: block order, joins between split sources."""
+
+import importlib.util
+import os
+
+import pytest
+
+ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
+
+# load the drawing primitives and the hand-placed core from layout/, which is no package
+def load(name):
+    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "layout", name + ".py"))
+    module = importlib.util.module_from_spec(spec)
+    spec.loader.exec_module(module)
+    return module
+
+
+primitives = load("primitives")
+
+
+def side(name, d, g, s, w=48000, w_each=3000):
+    return {"name": name, "kind": "p", "d": d, "g": g, "s": s, "b": "vdd", "w": w, "w_each": w_each,
+            "l": 500}
+
+
+def join(name, g, w=3000, l=500):
+    return {"name": name, "kind": "p", "d": "vspp", "g": g, "s": "vspm", "b": "vdd", "w": w, "l": l}
+
+
+def centroid(isl, gate):
+    xs = [i for i, (g, dummy) in enumerate(zip(isl["gates"], isl["dummy"])) if g == gate and not dummy]
+    return sum(xs) / len(xs), len(xs)
+
+
+@pytest.mark.parametrize("n, weights", [(8, [1, 2, 1]), (8, [1, 1]), (10, [1, 2, 2, 1]), (7, [1, 2, 1])])
+def test_spread_is_a_palindrome_of_n(n, weights):
+    sizes = primitives.spread(n, weights)
+    assert sizes == sizes[::-1] and sum(sizes) == n and min(sizes) >= 1
+
+
+def test_spread_refuses_an_odd_count_in_pairs():
+    assert primitives.spread(7, [1, 1]) is None
+
+
+def test_blocks_of_two_boundaries_pairs_ab_ba():
+    assert primitives.pair_blocks(8, 2) == [("A", 2), ("B", 4), ("A", 4), ("B", 4), ("A", 2)]
+    # ABBA ABBA at the finest grain
+    assert "".join(s * u for s, u in primitives.pair_blocks(4, 2)) == "ABBAABBA"
+
+
+def test_split_sources_take_the_joins_as_boundaries():
+    a, b = side("a", "fp", "inp", "vspp"), side("b", "fm", "inm", "vspm")
+    joins = [join("ja", "inp"), join("jb", "inp"), join("jc", "inm"), join("jd", "inm")]
+    isl, taken = primitives.pair_island(a, b, joins + [join("long", "inp", l=4000)])
+    assert taken == joins
+    # one centroid, sixteen fingers a side, drains alike
+    (ca, na), (cb, nb) = centroid(isl, "inp"), centroid(isl, "inm")
+    assert (na, nb) == (16 + 2, 16 + 2) and ca == cb
+    assert isl["strips"].count("fp") == isl["strips"].count("fm") == 8
+    # every change of source has a join finger between, mirrored joins share a gate
+    cuts = [i for i in range(len(isl["gates"])) if {isl["strips"][i], isl["strips"][i + 1]} == {"vspp", "vspm"}]
+    gates = [isl["gates"][i] for i in cuts]
+    assert len(cuts) == 4 and gates == gates[::-1] and set(gates) == {"inp", "inm"}
+    assert isl["dummy"][0] and isl["dummy"][-1] and isl["gates"][0] == isl["strips"][0] == "vspp"
+
+
+def test_split_sources_without_joins_break_the_diffusion():
+    a, b = side("a", "fp", "inp", "vspp", w=12000), side("b", "fm", "inm", "vspm", w=12000)
+    isl, taken = primitives.pair_island(a, b, [join("ja", "inp")])
+    assert taken == [] and isl["gates"].count(None) == 2
+    # units A B B A, each side's sources on their own strips
+    assert [isl["strips"][i + 1] for i, g in enumerate(isl["gates"]) if g is None] == ["vspm", "vspp"]
+
+
+def test_common_source_needs_no_boundary():
+    a, b = side("a", "fp", "inp", "vsp", w=12000), side("b", "fm", "inm", "vsp", w=12000)
+    isl, taken = primitives.pair_island(a, b, [])
+    assert taken == [] and None not in isl["gates"]
+    assert isl["gates"] == ["vsp"] + ["inp"] * 2 + ["inm"] * 4 + ["inp"] * 2 + ["vsp"]
+
+
+def test_end_dummies_tie_to_their_strips_without_columns():
+    a, b = side("a", "fp", "inp", "vspp"), side("b", "fm", "inm", "vspm")
+    isl, _ = primitives.pair_island(a, b, [join(n, g) for n, g in
+                                              [("ja", "inp"), ("jb", "inp"), ("jc", "inm"), ("jd", "inm")]])
+    cols, used = primitives.gate_columns(isl)
+    assert primitives.levels_of(isl) == ["inp", "inm", "vspp"]
+    assert cols == [(0, 0), (1, 0), None] and used == [1, 1]
diff --git a/tests/test_wiring.py b/tests/test_wiring.py
new file mode 100644
index 0000000..b3b573f
--- /dev/null
+++ b/tests/test_wiring.py
@@ -0,0 +1,29 @@
+"""The wiring report: each capacitor counted once in the total, on both nets in their loads."""
+
+import importlib.util
+import os
+
+ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
+SPEC = importlib.util.spec_from_file_location("wiring", os.path.join(ROOT, "layout", "wiring.py"))
+wiring = importlib.util.module_from_spec(SPEC)
+SPEC.loader.exec_module(wiring)
+
+
+def test_sums_each_capacitor_once_and_leaves_out_vdd_vss(tmp_path):
+    net = tmp_path / "digota.spice"
+    net.write_text("* x\n.subckt digota inp inm out vdd vss\nC0 fp fm 1e-15\nC1 fp vss 2.5f\n"
+                   "C2 vdd vss 9e-15\nCw3 p 0 1.5e-15\nX0 a b c d nfet w=1 l=1\n.ends\n")
+    total, load = wiring.wiring(wiring.read(net))
+    assert round(total, 6) == 5.0
+    assert round(load["fp"], 6) == 3.5 and round(load["fm"], 6) == 1.0 and round(load["p"], 6) == 1.5
+    assert round(load["vss"], 6) == 2.5 and "0" not in load
+
+
+def test_prints_p_against_m(tmp_path, capsys):
+    net = tmp_path / "digota.spice"
+    net.write_text("C0 fp vss 2f\nC1 fm vss 2.1f\nC2 p vss 1f\nC3 m vdd 1f\nC4 inp vss 1f\nC5 inm vss 2f\n")
+    wiring.main(net)
+    out = capsys.readouterr().out
+    assert "| fp | 2.00 | fm | 2.10 | 5.0 |" in out and "| p | 1.00 | m | 1.00 | 0.0 |" in out
+    # the inputs are listed but left out of the worst mismatch
+    assert "| inp | 1.00 | inm | 2.00 | 100.0 |" in out and "mates: 5.0 %" in out
diff --git a/doc/corners_table.py b/doc/corners_table.py
index e8cc999..dd30434 100644
--- a/doc/corners_table.py
+++ b/doc/corners_table.py
@@ -19,7 +19,7 @@ CONFIG = "benches/crossings.toml"
 RUNS = "build/crossings"
 OUTPUT = "doc/corners.md"
 LAYOUT = "build/layout/digota.gds"
-LAYOUT_SOURCES = ["cells/*.spice", "layout/digota_layout.py"]
+LAYOUT_SOURCES = ["cells/*.spice", "layout/digota_layout.py", "layout/primitives.py"]
 
 # one ngspice thread a run, at most this many runs at once
 PARALLEL = 4
```
