# Second revision, degenerated pair: first cut

The chosen candidate of the open-loop study (doc/budget.md, "Second revision: open-loop study"),
as a record for its next attempt; it is not on main because it misses slew_rise and slew_fall,
which the present circuit meets. Apply the diff below to a copy of the project with `patch -p1` from the
project's root, and add degen to the cells lists of signoff/digota.toml; the layout script does not draw its split rails, so its figures come from the
schematic with the estimated wire loads that the patch puts into cells/digota.spice (310 fF,
from the baseline's extraction). doc/failures.md, entry "Second revision, open-loop study",
gives the figures and the cause of the miss.

Correction: degen below has no vdd port, so in every run of this record its n-well was a net of
its own and floated, against its comment; the figures below were taken so. The second cut,
doc/attempts/second_revision_2.md, adds the port; with it this cut gives slew 1.69 / 1.20 V/ms,
bandwidth 2.68 kHz and overshoot 5.2 % at ss_cold and 161 nA at tt on the drawn core.

Figures of this cut (schematic, scratch runs of `signoff sim` and `make study` on a copy): G
up/down at mid-supply, +50 and -50 mV 1.06/1.25, 1.11/1.37, 1.11/1.26 at ss, 0 C, 0.67/0.64,
0.73/0.71, 0.60/0.58 at tt and 0.13/0.13, 0.19/0.18, 0.06/0.06 at ff, 70 C, 0.45 V; bandwidth
8.84 kHz and overshoot 6.9 % at ss_cold, step_phases 13.4 %, slew 1.77 / 1.43 V/ms, 162 nA at
tt, follower at ff, 70 C, 0.45 V 12.3 mV. With the stacks at 1.0x G at ss, 0 C was 0.96 to 1.17,
bandwidth 3.07 kHz and overshoot 4.3 %.

```diff
diff --git a/cells/degen.spice b/cells/degen.spice
new file mode 100644
index 0000000..e39548c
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
+.subckt degen vspp vspm inp inm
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
index 846e262..7c56d9a 100644
--- a/cells/digota.spice
+++ b/cells/digota.spice
@@ -1,12 +1,14 @@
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
+xdeg vspp vspm inp inm degen
 
 * crossing detectors
 xrp fp p vdd vss restore_inv
@@ -14,8 +16,35 @@ xrm fm m vdd vss restore_inv
 
 * common-mode loop
 xlut p m rail_b vdd vss cm_lut
-xrail rail_b vsp vsn vdd vss rail_driver
+xrail rail_b vspp vspm vsn vdd vss rail_driver
 
 * output
 xout p m rail_b out vdd vss out_driver
+
+* estimated wire loads (fF) from the baseline extraction, until this candidate is drawn;
+* internal nodes by their flattened names
+cw_rail_b rail_b vss 34f
+cw_p p vss 30f
+cw_m m vss 30f
+cw_fp fp vss 19f
+cw_fm fm vss 19f
+cw_inp inp vss 12f
+cw_inm inm vss 12f
+cw_vsn vsn vss 7f
+cw_rp1 xrp.n1 vss 8f
+cw_rm1 xrm.n1 vss 8f
+cw_rp2 xrp.n2 vss 7f
+cw_rm2 xrm.n2 vss 7f
+cw_c xlut.c vss 7f
+cw_rise xout.rise vss 9f
+cw_pb xout.pb vss 9f
+cw_mb xout.mb vss 9f
+cw_up xout.up vss 9f
+cw_ug xout.ug vss 9f
+cw_dg xout.dg vss 9f
+cw_dn xout.dn vss 9f
+cw_pu xout.pu vss 9f
+cw_nd xout.nd vss 9f
+cw_vspp vspp vss 14f
+cw_vspm vspm vss 14f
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
index 5dda768..4da191b 100644
--- a/cells/out_driver.spice
+++ b/cells/out_driver.spice
@@ -1,37 +1,44 @@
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
+* pull-up: current set by the rail device xmpu1, switched on at out by m; 1.2x the baseline:
+* with the join, 1.0x gave 3.1 kHz and 4 % overshoot at ss, 0 C, 1.4x 8.9 kHz and 31 %
+xmpu1 pu up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.92 l=0.5 ad=0.56 as=0.56 pd=4.42 ps=4.42
+xmpu2 out m pu vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.7 as=0.7 pd=5.38 ps=5.38
 
-* pull-down: current set by xmnd1, 58 nA at ss, 0 C and 637 nA at tt with out at vdd/2; wider
-* gains slew but overshoots the 10 mV steps at mid-supply + 50 mV at ss, 0 C (W = 4: 144 %)
-xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
-xmnd2 out m nd vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
+* pull-down: current set by the rail device xmnd1, switched on at out by pb. xmnd1 at L = 0.25:
+* an nfet at that length gains on the L = 4 tail from ss, 0 C to tt about as the pull-up pfet
+* does (x 21.8 against the tail's x 20.6, DC per um); at L = 0.5 it gained x 12.9 only.
+* Widths 6.24 and 3.12 (baseline 2/0.5 and 3.5/0.5), 1.2x those that balanced G down with G up.
+xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.25 ad=1.81 as=1.81 pd=13.06 ps=13.06
+xmnd2 out pb nd vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.5 ad=0.9 as=0.9 pd=6.82 ps=6.82
 .ends
diff --git a/cells/rail_driver.spice b/cells/rail_driver.spice
index 3241f34..05cc579 100644
--- a/cells/rail_driver.spice
+++ b/cells/rail_driver.spice
@@ -1,11 +1,14 @@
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
+* half tails, each a quarter (not a half) of the 2/4 tail: with half the current the pair's
+* Vsg falls by n U_T ln 2 more; in triode a half tail shunts the join (a1: G 5x over +-50 mV)
+xmpp vspp rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
+xmpm vspm rail_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
 
 * nfet rail of the reset phase: it only holds vsn at vss while the reset devices work,
 * so it is long and narrow to load rail_b lightly
diff --git a/cells/restore_inv.spice b/cells/restore_inv.spice
index a250683..e591dd3 100644
--- a/cells/restore_inv.spice
+++ b/cells/restore_inv.spice
@@ -5,11 +5,12 @@
 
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
+xmn1 n1 in vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
 
 * sharpening stage, small to keep the threshold stage's load light
 xmp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
```
