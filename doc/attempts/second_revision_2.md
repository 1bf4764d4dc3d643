# Second revision, degenerated pair: second cut, closed on the drawn core

The best closed-loop cut of doc/failures.md, entry "Second revision, degenerated pair closed on the
drawn core", as a record for its next attempt. It is not on main: it draws 274.7 nA at tt (idd
bench, drawn core), against the specification's 200 nA, where the present circuit draws 172 nA.
Apply the diff below to a copy of the project with `patch -p1` from the project's root (it adds
degen to the cells list of signoff/digota.toml). Besides the cells it carries the layout script's
change that draws an input pair with two sources (units of the two sides separated by the join's
fingers, end dummies tied to their own outer strip, the half tails mirrored), with its tests, and
the idd bench's rule that the half-tail rails belong to the tail.

Against the first cut (doc/attempts/second_revision_degenerated_pair.md): degen has a vdd port
(its n-well floated before, so that record's figures were taken with a floating join well); the
restore has a reset pull-up of its threshold node and a port for rail_b; rail_driver has a
reset-phase equalizer of vspp and vspm; the half tails are 1/4 and the output stacks 1.5 times
the first cut's. The restore threshold nfet and the pull-down's current-setting nfet are
written as the fingers that the script draws.

Figures of this cut (scratch runs on the drawn core, 315 fF of wiring, 3186 um2; step and slew
benches at ss_cold, idd bench at tt): bandwidth 5.17 kHz, overshoot 14.1 %, slew 2.38 / 2.11
V/ms, 274.7 nA at tt (restore 99.9, look-up and rail_b 58.8, tail 60.7, gates 44.8, pulses 10.5
nA), settled 3 to 5 mV off the input. `signoff run signoff/digota_core.toml` on this cut: SIGNOFF
PASS (DRC, LVS, follows_drawn, the layout fault caught), and its layout tests pass. Not run: the
other benches and corners of signoff/digota.toml, the mismatch rows, the model, which still
assumes one shared rail.

```diff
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
diff --git a/cells/degen.spice b/cells/degen.spice
new file mode 100644
index 0000000..c632f49
--- /dev/null
+++ b/cells/degen.spice
@@ -0,0 +1,20 @@
+* pair degeneration
+* The triode join between the two half-tail rails. At balance no current crosses it; a
+* difference steers the half tails through it, so the pair's linear range widens by
+* k = 1 + g_m R / 2 at G / k. Its devices are replicas of the input pfets: same kind, length
+* and n-well, gates on the inputs, so they sit at the pair's own Vsg and their conductance,
+* I_D / U_T at Vds = 0, tracks the pair's g_m = I_D / (n U_T) at every level and corner:
+* g_m R / 2 = S_pair / (n 2 S_join), a ratio of sizes. In parallel, one on each input, the
+* join stays even in the input difference. Ungated; in the reset rail_driver's equalizer evens
+* the rails, since this join alone left a difference that decayed over several cycles.
+.subckt degen vspp vspm inp inm vdd
+
+* two fingers of the pair's 3/0.5 a side (S_join = 12 against S_pair = 96), n-well on vdd as the
+* pair's. The study's figures for this size (G 1.3 times lower than with four a side, charge per
+* mV at 200 mV 86 % of that at 1 mV) were taken while this cell had no vdd port, so its n-well
+* floated; they are to be taken again. In the layout these fingers separate the pair's units.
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
index 5dda768..fe6ba68 100644
--- a/cells/out_driver.spice
+++ b/cells/out_driver.spice
@@ -1,37 +1,47 @@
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
+* pull-up: current set by the rail device xmpu1, switched on at out by m; 1.8x the baseline
+* (1.5x the first cut's 1.2x), scaled with the half tails so that G holds
+xmpu1 pu up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.88 l=0.5 ad=0.84 as=0.84 pd=6.34 ps=6.34
+xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.04 as=1.04 pd=7.78 ps=7.78
 
-* pull-down: current set by xmnd1, 58 nA at ss, 0 C and 637 nA at tt with out at vdd/2; wider
-* gains slew but overshoots the 10 mV steps at mid-supply + 50 mV at ss, 0 C (W = 4: 144 %)
-xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
-xmnd2 out m nd vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
+* pull-down: current set by the rail device xmnd1, switched on at out by pb. xmnd1 at L = 0.25:
+* an nfet at that length gains on the L = 4 tail from ss, 0 C to tt about as the pull-up pfet
+* does (x 21.8 against the tail's x 20.6, DC per um); at L = 0.5 it gained x 12.9 only.
+* Widths 9.36 (three fingers) and 4.68, 1.5x the first cut's, which were 1.2x those that
+* balanced G down with G up (baseline 2/0.5 and 3.5/0.5).
+xmnd1a nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.25 ad=0.9 as=0.9 pd=6.82 ps=6.82
+xmnd1b nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.25 ad=0.9 as=0.9 pd=6.82 ps=6.82
+xmnd1c nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.25 ad=0.9 as=0.9 pd=6.82 ps=6.82
+xmnd2 out pb nd vss sky130_fd_pr__nfet_01v8_lvt w=4.68 l=0.5 ad=1.36 as=1.36 pd=9.94 ps=9.94
 .ends
diff --git a/cells/rail_driver.spice b/cells/rail_driver.spice
index 3241f34..8e02734 100644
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
+* half tails, each 1/4 (twice the first cut's 0.5/4): the cycle at ss, 0 C, mid-supply + 100 mV
+* is set by these in triode, and 0.5 / 0.75 / 1.0 / 1.25 / 1.5 gave slew 1.57-2.74 V/ms rising,
+* with the drivers scaled alike to hold G (drawn core, step and slew benches at ss, 0 C)
+xmpp vspp rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
+xmpm vspm rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
 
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
index a250683..bfb1fc6 100644
--- a/cells/restore_inv.spice
+++ b/cells/restore_inv.spice
@@ -1,15 +1,27 @@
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
+* is 17 fF more on the stage output and a slower reset edge of n1. Drawn as two 4 um fingers.
+xmp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmn1a n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+xmn1b n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
+
+* reset pull-up of the threshold node: in the reset (rst high, rn low) and once the stage output
+* has fallen, n1 rises at full drive instead of through the long xmp1, so the reset ends
+* as soon as the stage is back; off through the rising phase, so the trip stays xmp1's. The
+* reset fell from about 10 to 4-5 us of a 36-50 us cycle at ss, 0 C; the price is about 22 nA
+* in the restore and 11 nA on rail_b at tt (idd bench, drawn core)
+xmpi rn rst vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmni rn rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmr1 nr rn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
+xmr2 n1 in nr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
 
 * sharpening stage, small to keep the threshold stage's load light
 xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
diff --git a/layout/digota_layout.py b/layout/digota_layout.py
index e154c42..a0a61cd 100644
--- a/layout/digota_layout.py
+++ b/layout/digota_layout.py
@@ -12,9 +12,16 @@ What it takes from the netlists, and refuses otherwise:
 - devices are X lines of sky130_fd_pr__nfet_01v8_lvt or pfet_01v8_lvt with w and l (m
   multiplies w; nf is refused), pfet bodies on vdd and nfet bodies on vss; any other element,
   such as an ideal capacitor, stops the script;
-- the input pair is every device whose name begins with xmp in xfp and in xfm, equal in size
-  with a common source: it is drawn as one common-centroid island of two-finger units (ABBA...)
-  with a dummy at each end tied to the common source;
+- the input pair is every device whose name begins with xmp in xfp and in xfm, all of one size,
+  each side with one drain, gate and source; each device is drawn as its own fingers, in
+  two-finger units, an even count a side, in one common-centroid island with a dummy at each end
+  tied to its outer source. With a common source the units go ABBA...; with a source a side they
+  go in blocks A B A ... B A, a palindrome, and each boundary between the sides is one finger of
+  a join (a device between the two sources, as long as the pair's and a whole count of its
+  fingers wide, such as the degeneration), mirrored boundaries on one gate; when the joins do not
+  come to an even count that fits, the boundaries are diffusion breaks and the joins islands;
+- a device on one side's source whose twin (one cell, size and gate) is on the other's, such as
+  a split tail, sits on its side next to the pair;
 - top instances X+"p" and X+"m" of one cell are the two sides, mirrored about the pair's axis,
   and their nets are mates on neighbouring track levels;
 - other top instances with a drain or source on a signal port sit at the left (output) edge,
@@ -51,7 +58,7 @@ GCP = 440       # pitch of gate columns beside an island (m1.2)
 GAP = 340       # space between island footprints (difftap.3, m1.2)
 TP = 560        # met2 track pitch: 300 wide, 260 apart (m2.2, via2.4)
 M3P = 800       # met3 column slot pitch: 400 wide (m3.1, m3.2)
-WF_MAX = 4000   # widest finger: every present device but the pair in one finger
+WF_MAX = 4000   # widest finger; wider devices are split into equal fingers
 
 
 def value(text):
@@ -144,46 +151,129 @@ def island(dev):
             "strips": strips, "gates": [dev["g"]] * nf, "dummy": [False] * nf}
 
 
-def pair_island(a, b):
-    """Interdigitates two devices in two-finger units ABBA..., a dummy at each end.
+def spread(n, weights):
+    """Splits n units into blocks in proportion to palindromic weights, the sizes a palindrome.
 
-    Each dummy has gate, source and drain on the common source, so it carries no current.
+    Gives None when no palindrome of positive sizes sums to n.
     """
-    if (a["w"], a["l"], a["s"]) != (b["w"], b["l"], b["s"]):
-        raise SystemExit("the input pair needs equal sizes and a common source")
-    nf, wf = fingers(a["w"], step=4)
-    if wf < 420:
-        raise SystemExit("the input pair is too narrow for two units of two fingers a side")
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
     warn_bins(a, wf)
-    units = "".join("AB" if i % 2 == 0 else "BA" for i in range(nf // 2))
-    src = a["s"]
-    strips, gates = [src, src], [src]
-    # add each unit: drain strip shared by its two fingers
-    for u in units:
-        dev = a if u == "A" else b
-        strips += [dev["d"], src]
-        gates += [dev["g"], dev["g"]]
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
     strips.append(src)
     gates.append(src)
     dummy = [True] + [False] * (len(gates) - 2) + [True]
-    print(f"input pair: D {' '.join(units)} D, units of two fingers of {wf / 1000:g} um")
-    return {"name": "pair", "kind": a["kind"], "l": a["l"], "wf": wf,
-            "strips": strips, "gates": gates, "dummy": dummy}
+    print(f"input pair: {' '.join(t for t in text if t)} D, units of two fingers of "
+          f"{wf / 1000:g} um")
+    isl = {"name": "pair", "kind": a["kind"], "l": a["l"], "wf": wf,
+           "strips": strips, "gates": gates, "dummy": dummy}
+    return isl, fit
 
 
 def levels_of(isl):
     """Orders an island's gate nets, signal first and dummies last."""
     levels = []
     for g, _ in sorted(zip(isl["gates"], isl["dummy"]), key=lambda t: t[1]):
-        levels += [g] if g not in levels else []
+        levels += [g] if g not in levels and g is not None else []
     return levels
 
 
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
 def margins(isl):
     """Gives the widths of the gate columns left and right of an island's diffusion."""
-    n = len(levels_of(isl))
     side = lambda k: 430 + (k - 1) * GCP if k else 0
-    return side((n + 1) // 2), side(n // 2)
+    return tuple(side(n) for n in gate_columns(isl)[1])
 
 
 def width_of(isl):
@@ -219,8 +309,10 @@ class Drawer:
         box = lambda layer, x1, y1, x2, y2: self.box(layer, X(x1), y0 + y1, X(x2), y0 + y2)
         sq = lambda layer, x, y, size: self.sq(layer, X(x), y0 + y, size)
 
-        # draw diffusion
-        box("diff", ml, -wf, ml + dw, 0)
+        # draw diffusion, split where a gate is None (a diffusion break)
+        cuts = [0] + [i + 1 for i, g in enumerate(isl["gates"]) if g is None] + [nf + 1]
+        for c0, c1 in zip(cuts, cuts[1:]):
+            box("diff", ml + c0 * (SD + L), -wf, ml + c1 * (SD + L) - L, 0)
         # contact each source/drain strip: licons, li, mcons, start of a met1 column
         n_lic = max(1, (wf - 120 + 170) // 340)
         for j, net in enumerate(isl["strips"]):
@@ -237,6 +329,8 @@ class Drawer:
         pad = max(L, 270)
         fx = [ml + (i + 1) * SD + i * L for i in range(nf)]
         for i, g in enumerate(isl["gates"]):
+            if g is None:
+                continue
             gy = GY0 + levels.index(g) * GP
             box("poly", fx[i], -wf - 130, fx[i] + L, gy + 165)
             box("poly", fx[i] + L // 2 - pad // 2, gy - 165, fx[i] + L // 2 + pad // 2, gy + 165)
@@ -244,9 +338,18 @@ class Drawer:
             if i + 1 < nf and isl["gates"][i + 1] == g:
                 box("poly", fx[i], gy - 165, fx[i + 1] + L, gy + 165)
         # strap each gate net on li to its column beside the island
-        for k, g in enumerate(levels):
+        for k, (g, place) in enumerate(zip(levels, gate_columns(isl)[0])):
             gy = GY0 + k * GP
-            col = ml - 300 - (k // 2) * GCP if k % 2 == 0 else ml + dw + 300 + (k // 2) * GCP
+            if place is None:
+                # tie each end dummy's gate to its outer strip's met1 column
+                for i in [i for i in (0, nf - 1) if isl["gates"][i] == g]:
+                    cx = ml + (i + (i > 0)) * (SD + L) + SD // 2
+                    box("li", min(cx, fx[i] + L // 2) - 165, gy - 85,
+                        max(cx, fx[i] + L // 2) + 165, gy + 85)
+                    sq("mcon", cx, gy, 170)
+                continue
+            side, slot = place
+            col = ml - 300 - slot * GCP if side == 0 else ml + dw + 300 + slot * GCP
             xs = [fx[i] + L // 2 for i in range(nf) if isl["gates"][i] == g] + [col]
             box("li", min(xs) - 165, gy - 85, max(xs) + 165, gy + 85)
             sq("mcon", col, gy, 170)
@@ -313,14 +416,31 @@ def main(gds):
     # pick the input pair: each side's devices named xmp..., in parallel, as one width
     sides = [[d for d in devs if d["inst"] == i and d["leaf"].startswith(PAIR_DEV)]
              for i in PAIR_INSTS]
-    if not all(sides) or len({(d["kind"], d["l"], d["s"]) for s in sides for d in s}) != 1 \
-            or any(len({(d["d"], d["g"]) for d in s}) != 1 for s in sides):
+    if not all(sides) or len({(d["kind"], d["l"], d["w"]) for s in sides for d in s}) != 1 \
+            or any(len({(d["d"], d["g"], d["s"]) for d in s}) != 1 for s in sides):
         raise SystemExit(f"no input pair {PAIR_DEV}... in {PAIR_INSTS}, or its devices differ")
     pair = [dict(s[0], w=sum(d["w"] for d in s), w_each=s[0]["w"]) for s in sides]
     devs = [d for d in devs if d not in sides[0] + sides[1]]
-
-    # map each net to its mirrored mate
+    # draw the pair with the joins between its two sources that fit in it
+    centre, joins = pair_island(pair[0], pair[1], devs)
+    devs = [d for d in devs if d not in joins]
+    # pick the split tail: twins of one size and gate, each on one side's source only
+    sa, sb = pair[0]["s"], pair[1]["s"]
+    tails = []
+    for p in devs:
+        twin = [m for m in devs if (m["kind"], m["w"], m["l"], m["g"], m["inst"])
+                == (p["kind"], p["w"], p["l"], p["g"], p["inst"])]
+        on = [[d for d in twin if n in (d["d"], d["s"]) and o not in (d["d"], d["s"])]
+              for n, o in ((sa, sb), (sb, sa))]
+        if sa != sb and p in on[0] and on[1] and on[1][0] not in [t[1] for t in tails]:
+            tails.append((p, on[1][0]))
+    devs = [d for d in devs if d not in [x for t in tails for x in t]]
+
+    # map each net to its mirrored mate, the pair's first
     mate = {}
+    for t in "dgs":
+        if pair[0][t] != pair[1][t]:
+            mate[pair[0][t]], mate[pair[1][t]] = pair[1][t], pair[0][t]
     for ip, im in zip(pside, mside):
         for a, b in zip([d for d in devs if d["inst"] == ip], [d for d in devs if d["inst"] == im]):
             for t in "dgs":
@@ -332,11 +452,13 @@ def main(gds):
     for kind, supply in (("n", vss), ("p", vdd)):
         mine = [d for d in devs if d["kind"] == kind]
         pick = lambda names: [island(d) for n in names for d in mine if d["inst"] == n]
-        centre = pair_island(pair[0], pair[1]) if kind == pair[0]["kind"] else None
-        every = pick(insts) + ([centre] if centre else [])
+        tail = [[island(t[k]) for t in tails if t[k]["kind"] == kind] for k in (0, 1)]
+        mid = centre if kind == pair[0]["kind"] else None
+        every = pick(insts) + tail[0] + tail[1] + ([mid] if mid else [])
         rows[kind] = {"supply": supply, "wfm": max(i["wf"] for i in every),
                       "lev": max(len(levels_of(i)) for i in every),
-                      "groups": (pick(left), pick(pside), centre, pick(mside), pick(right))}
+                      "groups": (pick(left), tail[0] + pick(pside), mid, tail[1] + pick(mside),
+                                 pick(right))}
 
     # find every column's x with a dry run; tap columns at the left end
     probe = Drawer()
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
diff --git a/tests/test_layout_pair.py b/tests/test_layout_pair.py
new file mode 100644
index 0000000..40837b6
--- /dev/null
+++ b/tests/test_layout_pair.py
@@ -0,0 +1,94 @@
+"""The layout script's input pair: block order, joins between split sources, drawing."""
+
+import importlib.util
+import os
+
+import pytest
+
+ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
+
+# load the script from layout/, which is no package
+SPEC = importlib.util.spec_from_file_location("digota_layout", os.path.join(ROOT, "layout", "digota_layout.py"))
+digota_layout = importlib.util.module_from_spec(SPEC)
+SPEC.loader.exec_module(digota_layout)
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
+    sizes = digota_layout.spread(n, weights)
+    assert sizes == sizes[::-1] and sum(sizes) == n and min(sizes) >= 1
+
+
+def test_spread_refuses_an_odd_count_in_pairs():
+    assert digota_layout.spread(7, [1, 1]) is None
+
+
+def test_blocks_of_two_boundaries_pairs_ab_ba():
+    assert digota_layout.pair_blocks(8, 2) == [("A", 2), ("B", 4), ("A", 4), ("B", 4), ("A", 2)]
+    # ABBA ABBA at the finest grain
+    assert "".join(s * u for s, u in digota_layout.pair_blocks(4, 2)) == "ABBAABBA"
+
+
+def test_split_sources_take_the_joins_as_boundaries():
+    a, b = side("a", "fp", "inp", "vspp"), side("b", "fm", "inm", "vspm")
+    joins = [join("ja", "inp"), join("jb", "inp"), join("jc", "inm"), join("jd", "inm")]
+    isl, taken = digota_layout.pair_island(a, b, joins + [join("long", "inp", l=4000)])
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
+    isl, taken = digota_layout.pair_island(a, b, [join("ja", "inp")])
+    assert taken == [] and isl["gates"].count(None) == 2
+    # units A B B A, each side's sources on their own strips
+    assert [isl["strips"][i + 1] for i, g in enumerate(isl["gates"]) if g is None] == ["vspm", "vspp"]
+
+
+def test_common_source_needs_no_boundary():
+    a, b = side("a", "fp", "inp", "vsp", w=12000), side("b", "fm", "inm", "vsp", w=12000)
+    isl, taken = digota_layout.pair_island(a, b, [])
+    assert taken == [] and None not in isl["gates"]
+    assert isl["gates"] == ["vsp"] + ["inp"] * 2 + ["inm"] * 4 + ["inp"] * 2 + ["vsp"]
+
+
+def test_end_dummies_tie_to_their_strips_without_columns():
+    a, b = side("a", "fp", "inp", "vspp"), side("b", "fm", "inm", "vspm")
+    isl, _ = digota_layout.pair_island(a, b, [join(n, g) for n, g in
+                                              [("ja", "inp"), ("jb", "inp"), ("jc", "inm"), ("jd", "inm")]])
+    cols, used = digota_layout.gate_columns(isl)
+    assert digota_layout.levels_of(isl) == ["inp", "inm", "vspp"]
+    assert cols == [(0, 0), (1, 0), None] and used == [1, 1]
+
+
+def test_draws_the_project_core(tmp_path):
+    gds = tmp_path / "digota.gds"
+    digota_layout.main(str(gds))
+    import klayout.db as db
+    layout = db.Layout()
+    layout.read(str(gds))
+    top = layout.top_cell()
+    labels = {s.text.string for s in top.shapes(layout.layer(69, 5)).each() if s.is_text()}
+    assert top.name == "digota" and {"inp", "inm", "out", "vdd", "vss"} <= labels
```
