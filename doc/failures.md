# Design failures

Each entry is a failure met in simulation, its cause and the fix. Figures are schematic figures
from `signoff sim` runs, named by bench and corner.

## The falling phase stalled at the slow corner
The first cut, with the falling phase carried by the input stages' nfets, ran its limit cycle at
4.2 kHz at ss, 0 C, 0.45 V (idd bench), with a 107 us falling phase at mid-supply and 276 us at
mid-supply - 50 mV (follow bench). At mid-supply + 50 mV the cycle stopped after six edges and the
output ran to 0.41 V. The lvt nfet at a gate drive of about vdd/2 gives some 30 pA/um there, while
each um of it adds about 0.6 fF to the node that it must discharge, so no width helps. The
falling phase now resets both stages at full gate drive (a reset nfet on each stage output, gated
by rail_b), and only the rising phase, whose lvt pfet runs in the tail-current regime, carries the
signal. The limit cycle is now 57 kHz at the slow corner.

## Offset sigma missed with the first reset-phase circuit
The offset bench gave a sigma of 11.9 mV over 40 samples at tt (8 mV allowed). Two causes were
taken up. First, the reset phase returns both stages together, but their crossings differ by a
few ns through mismatch, and the driver would turn that into charge that does not follow the
input: both output stacks are now enabled only in the rising phase. A 12-sample run after that
gave 9.9 mV, which did not settle the question. Second, the waveforms showed the output still
moving at the end of the 80-cycle run, so the figure held settling error: the held-input bench
now runs 200 cycles and prints nothing unless the last 20 cycles agree with the 20 before to
0.5 mV. With the later cell changes the sigma is 4.96 mV.

## Rail detection fired before the stages had reset
A rail_sense with strong pfets and no hysteresis of the right sign released the falling phase
while the stage outputs were still at 0.1 to 0.3 V, so each rising phase started from a
different level. The Schmitt stage was resized (pfet stacks L = 0.5, nfet stacks and feedback
W = 1) for a rising trip near 0.72 vdd and a falling trip near 0.4 vdd (0.2 vdd at ss, 0 C),
checked with a slow triangle on the stage at the three corners.

## Rail detection was too slow at the slow corner
The first rail_sense (pfet stacks L = 2) took 6 us to report a reset stage and the C-element 4 us
more at ss, 0 C, 0.45 V, longer than the rising phase. The shorter pfet stacks above fixed it.

## Overshoot of down-steps at the slow corner
With pull-down stacks twice as wide as now, a 10 mV down-step at mid-supply + 50 mV overshot by
169 % at ss, 0 C (step bench): the first cycle after the step corrected 1.75 times the error. The
nfet driver spreads less between corners than the pfet tail, so the pull-down's loop gain is
highest at the slow corner, and the input stages lose headroom at that level. The pull-down
stacks were narrowed in steps; with the input pfets at L = 0.42 (below) and the stacks at W = 2.1,
2.1 and 3.5 um the case gives 4.0 %. At 2.5, 2.5 and 4.2 um it gave 21.4 %.

## Slow settling below mid-supply at the typical corner
With the pull-down narrowed, the follower at mid-supply - 50 mV settled 9 to 14 mV high at tt
(step and follow benches), and at 0.45 V, tt it missed by 27 mV. The pulse bench showed why: the
pull-up (pfets at L = 0.5) gave 839 nA at tt against 507 nA down, while at ss, 0 C it gave 29 nA
against 47 nA, because the L = 0.5 pfet spreads far more between corners than the nfet. The
pull-up now uses L = 0.35 pfets, which spread about as the nfets do: 396 nA up and 340 nA down at
tt, 26 and 31 nA at ss, 0 C (the pull-down was later narrowed to 280 nA at tt and 25 nA at ss,
0 C). The error at mid-supply - 50 mV, tt is now 1.7 mV.

## Crossings compressed by the restore stage
The restore_inv threshold stage runs in weak inversion, so its output moves only once the stage
output is some 4 n U_T past the trip point. With the trip near vdd/2 the crossing was read high
on the ramp, where the leading stage had already reached its rail and the lagging one had the
whole tail current: at ff, 70 C a 10.8 ns difference between the stages reached the driver as
2 ns, and the follower sat 43 to 50 mV high at mid-supply - 50 mV. The threshold stage now has
a short, wide nfet (trip lower, more current at the trip) and a light second stage: the same
case gives 4 ns. A trip lowered with a pfet of W/L = 0.42/4 left the stage unable to recover in
the reset phase at ss, 0 C (the M restore output stuck low at a 50 mV input difference), so the
pfet is 0.84/2.

## Too little headroom above the input at ff, 70 C
In the tail regime the shared rail sits at the input plus the Vsg that the input pfets need
for the tail current. With 16/0.35 input pfets that Vsg is only some 60 mV at ff, 70 C, so
for inputs below mid-supply the stage outputs could not rise past the restore stage's effective
threshold until the rail was released. Longer input pfets (L = 0.5) fixed ff, 70 C but dropped
ss, 0 C out of the tail regime at mid-supply + 50 mV, where the follower rang (283 % overshoot,
70 mV ripple). L = 0.42 is the compromise: follows holds at every locked corner (22.4 mV worst, at
ff_hot) and stability is 4.0 % at ss_cold, but at ff, 70 C, 0.45 V the follower still sits
90 mV high (open).

## The drawn core missed the follower error at ff, 70 C
The first drawn and extracted core (signoff/digota_core.toml, row follows_drawn) held its input
within 4.1 mV at tt and 1.0 mV at ss_cold, but sat 38.7 mV off at ff_hot (25 mV allowed; the
schematic gives 22.4 mV there). Two causes, each found by editing the extracted ff_hot netlist
and rerunning the follow bench. First, the input pfets are drawn as four 4 um fingers a side
for the common-centroid island, and the models simulate those in the 3 to 5 um width bin, not
the 7 to 100 um bin of the schematic's single w = 16 device: that moves the Vsg on which the
headroom at ff, 70 C depends (the entry above). On the schematic alone, the input pfet written
as four repeated w = 4 devices gives 31.0 mV at ff_hot against 22.9 mV as one w = 16 device
(follow bench, no wire loads); merging the drawn fingers back into one w = 16 device took the
first layout from 47 mV to 36 mV. Second, the wiring: 20 to 27 fF on each stage,
restore and rail-sense output against the 1 to 2 fF estimated; dropping every wiring capacitor
took 47 mV to 32 mV, and both changes together to 24 mV. Packing the channel tracks took the
layout from 47 mV to 38.7 mV. A finger-by-finger ABBA pair of two 8 um fingers a side keeps the
schematic's bin and gave 30.8 mV at ff_hot, but 6.9 mV at tt and 5.2 mV at ss_cold, because
its outer fingers give fp twice the drain junction of fm; it was not kept. The stage is now
written as drawn and re-centred at ff, 70 C with the extracted loads (the next two entries):
follows_drawn holds at every corner.

## Slew lost to the creep after the restore crossing
The slew bench at ss, 0 C, 0.45 V gave 1.45 V/ms rising and 1.05 V/ms falling on the schematic.
The output driver conducts only until the lagging stage crosses the restore trip, but the rising
phase went on until that stage reached rail_sense's 0.72 vdd, at a Vsg of vdd - vin (0.125 V for
an input of 0.325 V): one cycle lasted 73 us against 14 us before the step. The look-up now ends
the rising phase once both restore outputs have fallen and ends the reset once both have risen
again, so rail_sense is gone. The full-drive reset decays the stage outputs with a time constant
of some 40 ns at ss, 0 C, far shorter than the look-up's delay, so no lead carries into the next
phase (pulse bench: growth 1.000 at tt and ss_cold). With the old driver this alone gave 2.13 V/ms
rising and 1.13 V/ms falling (schematic, slew bench at ss_cold).

## Three-device output stacks starved at 0.45 V
With the current-setting device, the phase enable and the gated switch in series, each pfet below
the first sees less than vdd of gate drive. The pull-up gave 6 to 12 nA at ss, 0 C with
L = 0.7 or L = 1 switches (DC bench of out_driver with its gates held, out at vdd/2). The phase
enable now sits in the gates that decode p (a NAND of p and the rising phase for the pull-up, a
NOR of p and rail_b for the pull-down), so each stack has two devices: 32 nA up and 47 nA down at
ss, 0 C. Pfets of those gates are L = 0.5: at L = 0.35 their off-current at fs, 0 C matched the
nfet stack's on-current and the up gate sat at mid-rail.

## Input pair fingers change the model bin
Drawn as 4 um fingers, the input pfets simulate in another width bin of the kit's model than the
single w = 16 device of the schematic, and the follower error at ff, 70 C moved from 22.9 to
31.0 mV on the schematic alone (follow bench, no wire loads). The schematic now writes the pair
as the four fingers that the layout draws, so schematic and layout simulate the same devices.

## Follower error at ff, 70 C with the drawn wiring
The extracted core put 10 to 13 fF on each stage output against the 1 fF estimated, and the
follower at ff, 70 C, 0.55 V sat 39.8 mV above an input at mid-supply - 50 mV (follow bench on
the extracted netlist). At low inputs the stage outputs reach the floating rail before the
restore trip, and the pulse is compressed. A wider threshold nfet in restore_inv (W = 4, trip
lower) with input pfets at L = 0.5 gives 21.9 mV there (whole run); the cost is the next entry.

## Overshoot at mid-supply + 50 mV at ss, 0 C
At ss, 0 C, 0.45 V and an input of 0.275 V the rail pfet leaves its tail regime (vsp within
about 15 mV of vdd), the crossing time grows with the input level, and the gain per cycle there
is near 1 (1.3 to 1.45 per cycle read off one step: 10 mV corrected by 3.3 mV, then 6.7 mV by
9.7 mV). Attempts, each on the extracted netlist, step bench at ss_cold:
1. Input pfets 4 x 4/0.42, restore nfet W = 3, pull-up 2/0.5: 53 % overshoot (and 39.8 mV of
   follower error at ff_hot).
2. Input pfets 4 x 3/0.5, restore nfet W = 4, pull-up 2/0.5: 30.8 % (up-step at 0.275 V), but
   slew 1.96 V/ms rising and 1.63 V/ms falling.
3. The same with the pull-up at 1.6/0.5: 79 % on the down-step at 0.285 V, slew 2.27 and
   2.06 V/ms. With the look-up's pfets then moved to L = 0.5 (for fs), 33 % and 1.56 V/ms
   falling.
4. Pull-down at W = 3.5 (kept): 15.0 % nominal, slew 2.25 and 2.18 V/ms. W = 4 gave 144 %, a
   restore stage of half the size 53 %, the rail pfet 1.2 or 1.4 um wide 37 % and 61 %.
The nominal row now holds, but without margin: the figure jumps by tens of % for small changes
because a step falls at a different point of a 20 to 30 us cycle, and over 20 mismatch samples
18 overshoot by more than 20 % (stability_mismatch, open). The slew figures move the same way,
by about one cycle in the four or five that the 20-80 % edge takes. A fix needs headroom for
the tail at the top of the window, or a driver current that tracks the tail (design review V3).

## Follower at ff, 70 C, 0.45 V (open)
The stage outputs reach the floating rail before the restore trip at low inputs, and the idle
pull-up leaks into out. Three attempts, follow bench, worst of the three levels:
1. Pull-up switches at L = 0.5 in place of L = 0.35 (leakage 12 against 65 nA/um): 90.6 mV to
   48 to 70 mV on the schematic, depending on the driver's widths.
2. Input pfets at L = 0.5 and L = 0.6: 38.3 and 24.3 mV on the schematic, but at ss, 0 C the
   follower rang at mid-supply + 50 mV (246 % and 305 % overshoot).
3. A lower restore trip (threshold nfet W = 4 and 6): 45.6 mV on the schematic; with the input
   pfets at L = 0.5 and the drawn wiring 57 mV (kept design).
4. Output stacks built alike (next entry), input pfets 8 x 3/0.5 and the tail at 2/4: 12.6 mV on
   the extracted core, met; but the same circuit overshoots 84.3 % at ss, 0 C and, with the
   tail doubled, draws about 231 nA at tt (200 allowed). Not kept.
The window between the reset level and the tail regime's ceiling is narrower than the restore
trip's spread over these corners (doc/corners.md: trip 0.53 vdd at ff, 70 C, 0.45 V); a stronger
tail widens it, at the price of the typical supply current.

## Skew corners fs and sf (open)
At fs the pfets gain some 300 times on ss at |Vgs| = vdd/2 while the nfets lose, so the restore
trip rises to 0.61 to 0.65 vdd, above the stage outputs' ceiling, and the pull-up is 26 times the
pull-down at 0 C (doc/corners.md): the follower sits 46 to 204 mV off. At sf, 0 C the pull-down
is 30 times the pull-up, and 10 mV steps overshoot 1102 % on the extracted core (step bench). At
sf, 70 C, 0.45 V every row holds, so that condition is a corner of signoff/digota.toml. Attempts
so far: the restore trip lowered, the enable moved into the decode gates with L = 0.5 pfets (the
up gate sat at mid-rail at fs), and the look-up's pfets at L = 0.5 (next entry). A trip and a
driver balance made of like devices are the next step (design review V2, V3, V5).

## The look-up logic failed at fs
With the C-element's pfets at L = 0.35, the lut bench gave 4 wrong outputs at fs, 0 C and
fs, 70 C (scratch configuration with the skew corners): the off pfets leak about as much there
as the W = 2 nfet stacks conduct, so rail_b sat between the rails. Every pfet of cm_lut is now
L = 0.5, and the reset pfets W = 1.2 so that rail_b still rises within 2.2 us at sf, 0 C (it took
9.8 us at W = 0.42). The lut bench now gives 0 errors at tt, ss_cold, ff_hot, fs and sf at 0 and
70 C, 0.45 V.

## Down pulses short by a gate edge (open)
Pulse bench, extracted core: at tt every down pulse delivers 66 ns less than I_drv times its
width (the 509 ns pulse gives 0.87, so the bench prints nothing), at ss, 0 C 1.34 us less; up
pulses run about 10 ns long. A down pulse starts when dn rises through the NOR's two series
pfets and nd has discharged, and ends when m turns xmnd2 off early in m's edge. In weak
inversion a device turns off a few n U_T into its gate edge and turns on only at its end, so
each end of a pulse must pair a turn-on with a turn-off one gate later. Attempts:
1. Pull-down stack turned over, wider NOR pfets: tt q_min 73.1 %, match 97.5 %.
2. Both stacks built alike (start on m, or pb = not p, at the device next to out; end one gate
   later at the rail device, which also takes the phase enable; matched inverters on p and m):
   tt match 1.44 %, q_min 36.2 %, growth 1.000. The clean pull-down raised the gain per cycle at
   ss, 0 C to about 1.1, and the 10 mV steps overshot 393 %.
3. As 2 with the pull-down at W = 2: 58.9 % overshoot, slew 1.94 / 1.25 V/ms.
The dead band is what holds the present loop at ss, 0 C (next entry). Not kept.

## Gain per cycle against slew at ss, 0 C (open)
The stability row's 15.0 % is one phase of the limit cycle: step_phases repeats the 10 mV steps
at mid-supply + 50 mV at eight phases and reads 111 % at worst at ss_cold on the extracted core
(least 1.1 %). There the tail pfet runs in triode at every level (vdd - vsp 37 mV at 0.225 V,
14 mV at 0.285 V; cycle 20.8 to 30.4 us), so the crossing time and the gain per cycle roughly
double from mid-supply to the top of the window; a mismatch draw moves it further
(stability_mismatch). Attempts, extracted core, ss, 0 C:
1. Pull-up current set by one 10/0.8 device behind a 4/0.5 switch: the current's spread over 20
   samples 8.3 % against 15.5 % (schematic), but with m's slower edges the 0.285 V level rang.
2. Input pfets 8 x 3/0.5: 18.6 %, 73.6 % over eight phases, slew 2.09 / 2.07 V/ms, follower at
   ff, 70 C 26.7 mV. Weaker tails (1/5, 1/6): 140 % and 168 %. Restore threshold stage at half
   size: 84 %.
3. Stacks built alike (entry above), input pfets 8 x 3/0.5, tail 2/4, pull-down at W = 2: the
   gain is flat over the window (17.2 % over eight phases, 16.3 kHz, follower at ff, 70 C
   3.1 mV), but slew_fall 1.07 V/ms and 231 nA at tt. With the pull-down back at W = 3.5: slew
   2.31 / 2.39 V/ms, but 84.3 % (113.9 % over eight phases).
Why: with pulses free of a dead band, the charge of a pulse saturates at I_drv t_x / 2 once the
two inputs differ by about n U_T (38 mV here, from 190 ns/mV and t_x / 2 = 7.2 us), while the
gain per cycle is I_drv t_x / (2 n U_T C_L). The output can move at most the gain times about
38 mV per cycle, so 2 V/ms in a 19 us cycle needs a gain near 1 at mid-supply, and the top of
the window then rings. The present driver meets the nominal rows because its down pulses start
about 1 us late: small errors see a lower gain than large ones. That dead band is what the
pulse rows measure. A fix needs a wider linear range of the pair or a drive that grows only for
long pulses; neither is built.

## The stock flow's clock tree builder crashed on the look-up's digital view
The first timing model of rtl/cm_lut.sv made the input ports sp and sm the clock (one clock on
both ports, then one on each), so that the agreement gate lay in the clock path to the latch.
The stock flow's clock tree step stopped with signal 11 while balancing that clock's latency
(CTS-0033, after building a one-sink tree on each port), in both forms. Cause: a clock that
reaches its only sink through a logic gate from two roots. Fix: flow/cm_lut.sdc defines the
clock "agree" on the latch's gate pin, with the inputs moving at both of its edges; the flow
then runs in about 40 s and the routed design has 0 routing violations and no negative slack at
either corner (lut_flow bench, below). What that model leaves out: the agreement gate's delay,
which shuts the latch later than the SDC says. The hold check it weakens guards a D that cannot
move at that edge, since the majority holds its value when one input leaves agreement.
The worst setup slack reads 0.0000 ns at both corners because the latch's D is a flow-through
path: STA lends it time from the open gate (1.42 ns borrowed at the slow corner, of 4.51 ns
allowed), and reports the borrowing endpoint at zero slack. Hold slack is 0.9693 ns (slow) and
0.3216 ns (fast). These figures come from the flow's extracted parasitics of the routed design,
run `sh flow/lut_flow.sh` (and `signoff sim signoff/digota.toml lut_flow --corner tt`).

## Light loads ring
The load sweep on the extracted core (doc/sweeps.md) gives a worst overshoot of 46.5 % at tt and
684 % at ss, 0 C with 5 pF, and 675 to 731 % with 2 pF. The gain per cycle goes as 1 / C_L, so
below 10 pF it passes the value at which the sampled loop rings (design review V7). At 20 pF the
steps hold at ss, 0 C but the bandwidth falls to 3.17 kHz. No fix is built, so the datasheet
rates 10 to 50 pF. A drive that keeps the gain per cycle well under 1 would widen the range,
which is the open item of the entry above.

## Input range below 0.4 vdd
The range bench on the extracted core held each level for 150 cycles of the start-up at
mid-supply. At tt, 0.5 V, 27 C it gave +49.8 mV at 0.1 vdd and no figure at 0.2 and 0.9 vdd
(output still moving); at ff, 70 C 118, 74.1 and 41.9 mV at 0.1 to 0.3 vdd.

Cause at 0.9 vdd, a bench too short for the slowed cycle. The input pair is left with some
40 mV of Vsg there (vsp 487 mV at the crossing), so the cycle stretches to 4.47 us against
1.17 us at mid-supply and the gain per cycle reaches 1.97 (open-loop scratch bench: inp held,
inm and out at the level plus a ramped difference; run build/runs/open_tt). A closed-loop
probe at 0.9 vdd (build/runs/p09) rings at half the cycle rate, -34.7, +13.3, -29.0, +11.8 mV,
and settles at -0.45 mV after 27 of its own cycles, but the bench held it for only 39 of them.
Fix: each level is now held for 150 of its own cycles, which a start-up at that level measures,
and never for less than 150 start-up cycles. At tt 0.9 vdd then reads -0.475 mV
(build/runs/range_tt_own3).

Cause at 0.1 and 0.2 vdd, in the circuit. With the input at 50 mV the pair carries the tail at
some 0.3 V of Vsg, so vsp sits at about 0.3 to 0.38 V; the leading stage output reaches the
rail (fp within 6 mV of vsp at 417 ns) before the restore's threshold stage fires, which happens
only near 0.37 V (0.38 V at mid-supply) although its static trip is 0.25 V. Both outputs then
rise with the rail, and the crossing-time gain falls from 6.4 ns/mV at mid-supply to 2.7, 1.3
and 0.5 ns/mV at 0.3, 0.2 and 0.1 vdd (open-loop bench). Each cycle with no pulse also leaves
an up charge on out, 3.7 fC at 0.1 vdd falling to 2.1 fC at mid-supply and 0.2 fC at 0.8 vdd;
the pull-up's inner node pu, charged to vdd in each rising phase and emptied into out when m
falls (0.5 to 0.17 V at 0.1 vdd), is the part that grows as out falls, but the parts were not
separated. The down pulse delivers almost nothing until P leads by about 60 ns (at 0.1 vdd
+1.25 fC at 20 and 40 ns of lead, +0.17 fC at 60 ns, -7.8 fC at 80 ns; entry "Down pulses short
by a gate edge"), so the output settles where P leads by about 60 ns: the open-loop charge is
nil at +49.9, +26.7 and +14.1 mV at 0.1, 0.2 and 0.3 vdd. Inside the dead band the net charge is
about 1 fC a cycle, so the output creeps: at 0.2 vdd it starts at the input and ends at +26.5 mV
after some 400 cycles (closed-loop probe, build/runs/p02), still moving 0.69 mV over 10 cycles
at the 150th. The bench's +7.8 mV at 0.3 vdd passes the drift test within that creep; the
charge balance puts its end at +14.1 mV, still inside 25 mV.

Attempt (scratch, not kept): the restore's threshold pfet at L = 4 (from 2), for a lower trip.
Open-loop bench at tt (build/var1/build/open_tt): nil charge at +43.7, +22.9 and +12.2 mV at 0.1,
0.2 and 0.3 vdd, 0.62 ns/mV at 0.1 vdd, the up charge unchanged (3.6 fC), the cycle at
mid-supply 1.36 us (from 1.13), and the gain per cycle at 0.8 vdd 1.22 (from 0.97). 0.2 vdd
would still creep through the same dead band, and the higher gain above mid-supply goes against
the stability row at ss, 0 C, which has no margin; it was not run at the other rows' corners.
A fix needs the crossing detected before the stage outputs reach the rail at low inputs (a
faster threshold stage, which costs current at tt) and a down pulse free of its dead band, which
so far has broken stability at ss, 0 C (entry "Down pulses short by a gate edge").
Neither is built, so the datasheet rates inputs from 0.4 to 0.9 vdd, where every locked corner
holds 25 mV.

## Model: stage current taken with vsn at vss
The first stage table held vsn at vss in the rising phase. At an input near mid-supply + 100 mV
the stage nfet then sank more than the input pfets gave (-0.13 nA at ss, 0 C with the output at
the trip), so the model's P stage never crossed in the slew step and the phase map had no limit
cycle there. In the rising phase vsn floats and only the stage nfets charge it, so their net
current is nil: the model now takes the rising-phase stage current as the pfets' current drawn
from the rail (fi_table's rail column), and keeps the measured output current for the reset.

## Model: restore noise read off the slope
.noise on the whole restore_inv chain, biased at its DC trip, gave 0.95 mV and 22.5 mV rms of
input-referred noise in two runs whose trips differed by 2 uV: the three stages' gain is too high
for an operating point to stay on the slope. The noise deck now biases the threshold stage alone at
its own trip, whose noise the later stages only add to divided by its gain (0.71 mV at ss, 0 C).

## Model: leakage counted as gate feedthrough
The first model follower gave 54.9 kHz against the transistors' 82.5 kHz at tt (model bench,
33.5 %, model_agreement allows 25 %). The charge bench's cycle with equal crossings delivered
1.44 fC, and the model added that every cycle, 0.14 mV up, but most of it was the idle driver's
leakage over the bench's long cycle. Down pulses start 44 ns late at tt, so the output crept up
after each step and its settled level came late. The bench now subtracts the idle currents times
the cycle's stretches, which the model adds from its own durations: 71.7 kHz, 13 % (scratch run
of the same parameters, then the model bench).

## Model: charge bench time step too small at tt
The phase-chain deck stopped at tt with "timestep too small" with its step limit at a 2000th of
the crossing time (0.17 ns). A 500th, bounded by a fifth of the reset fall, with reltol = 1e-4
runs.

## Transistor THD above the model's at ss, 0 C (open)
`make thd` gives 2.29 % on the extracted core at ss, 0 C, 0.45 V (100 mVpp at 100 Hz, last whole
period) against the model's 1.47 % then (before the model's attempt 1 below). Odd and even harmonics share it: h2 1.41 %, h3 1.48 %, h4
0.46 %, h5 0.71 % (odd 1.70 %, even 1.53 %). The output follows a rising input 0.6 to 0.8 mV low,
the lag of a 7.9 kHz loop at that slope, but a falling input 2.9 mV high near the top of the sine
and 5.9 mV high near its bottom: a one-sided backlash that gives the odd harmonics, and widens as
the level falls, which gives the even ones.

Cause: the down pulses' dead band. Open loop at mid-supply, out held (a scratch deck of the pulse
bench's circuit on the extracted core), one cycle delivers 1.1, 6.6, 36 and 83.5 fC down at 3, 5,
7 and 10 mV, against 25.3, 42.9 and 83.0 fC up at 3, 5 and 10 mV. The down gate, the NOR of p and
rail_b with two 0.42/0.5 pfets in series, lifts xmnd1's 3.5 um gate so slowly that the stack
reaches half its current only about 1.1 us after p has fallen. The model, with its own parameters
at ss_cold and its down dead band moved from 0.82 us to the transistors' 1.34 us, gives 2.33 %
(h2 1.50 %, h3 1.58 %): the transistors' figure and mix (scratch script on
model/digota_model.py). Without jitter the model's THD follows that dead band: 1.08 % at 0.62 us,
1.55 % at 0.82 us, 1.94 % at 1.08 us, 2.39 % at 1.34 us, 2.94 % at 1.62 us. The pull-down current
scaled by 0.55 moves it by 0.06 points, and an up dead band matched to the down's widens the
backlash (3.16 %). The transistors need a down dead band under about 1.1 us.

Attempts, extracted core, `signoff sim` of each bench at ss_cold (idd at tt, follow at ff_hot):
1. Down gate pfets 0.84/0.5: half the stack current 0.5 us after p, 41.4 fC down at 5 mV. THD
   1.52 % (h2 0.88 %, h3 1.00 %), idd 174.9 nA, follow 17.7 mV; but stability 119 % (the down-step
   from mid-supply + 60 mV), step_phases 134.6 %, slew 1.96 / 2.25 V/ms.
2. The pull-down in two paths into one 3.5 um switch: a fast gate (0.84 um pfets) on a 1 um nfet
   and a slow one (0.42/0.6 pfets) on a 2.5 um nfet, so that long pulses still get the whole
   drive: 17.6 fC at 5 mV, 83.7 fC at 10 mV. THD 1.42 % (h2 0.86 %, h3 0.91 %), step_phases
   93.4 %, idd 172.9 nA, follow 17.1 mV; but stability 77.9 % (51.2 % on the up-step to
   mid-supply + 60 mV), slew 1.97 / 2.11 V/ms. A lighter fast path (0.42 um pfets, 0.7 um nfet)
   gave 7.8 fC at 5 mV, no gain on the present core, and was not run further.
3. As 1 with the pull-down stack at W = 3.2: THD 1.49 %, idd 174.2 nA, follow 17.9 mV; but
   stability 36.1 %, step_phases 110.4 %, slew 1.95 / 1.65 V/ms.
The present core on the same benches: stability 15.0 %, step_phases 111.4 %, slew 2.24 /
2.18 V/ms, idd 172.0 nA, follow 21.9 mV. slew_rise fell in all three with the pull-up unchanged;
that is not analysed. None is kept: at mid-supply + 55 mV the pulse per mV is some 2.5 times that
at mid-supply (open loop: 213 fC down and 139 fC up at 10 mV), so the loop there already corrects
more than the error in one cycle (entry "Gain per cycle against slew at ss, 0 C"). A smaller dead
band adds charge there (253 fC down at 10 mV in attempt 1) or moves where a step falls in the
cycle, and the slew rows leave no room to scale the drive down instead. The dead band that costs
the THD holds the stability row; the fix is the open item of that entry, a pair whose pulse per
mV does not rise at the top of the window.

## Model: pulse per mV off the transistors at mid-supply - 50 mV and with the rail doubled
The pulse_gain bench (design review R4) at tt, run build/pg_tt: the open-loop pulse width per mV,
read at p and m with out held, is 6.39, 9.41 and 4.40 ns/mV on the extracted core at mid-supply,
+50 mV and -50 mV, against the model's 6.55, 8.40 and 5.74 (error 30.6 %, 25 % allowed). With
the rail doubled by a 7.5 x 7.5 um sky130_fd_pr__cap_mim_m3_1 (C_rail 117.2 to 234.2 fF in the
model) the transistors move by 13.2, 6.3 and 24.3 %, the model by 5.9, 5.0 and 6.4 % (17.9
points apart, 10 allowed); the errors with the rail doubled are 11.8 %. At ss, 0 C (run build/pg_ss_cold) the model is low at every
level, 159.8, 254.5 and 134.2 against 218.4, 381.2 and 160.6 ns/mV (33.2 %; 32.8 % with a
4.48 x 4.48 um capacitor, C_rail 49.7 to 99.5 fF), and both move by 5.4 % or less with the
rail (1.6 points apart); the causes there are not yet traced. At tt, scratch runs of the same
deck saving fp, fm and vsp (build/diag_tt, build/diag_tt_rail2) locate three causes:
1. The restore stage is read at its DC trip (0.235 V), but at tt its threshold stage switches some
   280 ns after the stage output passes the trip, with the output at 0.37 to 0.39 V, near the
   rail. Read at the trip, the transistors give 5.56, 7.49 and 4.62 ns/mV: the restore stage
   stretches the pulse by 1.15 and 1.26 at mid-supply and +50 mV and compresses it by 0.95 at
   -50 mV, which the model's law does not hold.
2. The rail starts each rising phase some 53 mV lower on the transistors (0.330, 0.366 and
   0.294 V against the model's 0.383, 0.417 and 0.349 V): in the reset the falling stage
   outputs pull vsp down through their 2.4 fF of wiring to it, the reset lasts 276 ns against
   the model's 149 ns, and the falling rail_b edge pulls vsp down 31 mV more through the tail
   pfet and 3.0 fF of wiring. The rail then still charges when the stages cross, vsp at the crossing depends on
   C_rail (0.421 V, 0.417 V doubled, at mid-supply), and so does the stage current there and the
   pulse per mV. In the model the rail is near its balance by the crossing, and its slope moves
   by at most 3.3 % for any start from 0.31 to 0.43 V at mid-supply.
3. Even at the trip the model is 12 to 24 % above the transistors, with a ramp of 0.67 mV/ns at
   the crossing against 0.82 mV/ns; its phases are 641 and 149 ns against 761 and 276 ns, so the
   phase chain's delays are short against the extracted core.
Fix, not built: carry the coupling from vsp to the stage outputs and to rail_b as a capacitance
matrix from the netlist, add the restore threshold stage's node as a state of the law with its
own DC table, and take the phase delays from the chain with the drawn core's internal wiring.

At ss, 0 C the same scratch deck with the threshold nodes saved as well (build/diag2_ss_cold; at
tt build/diag2_tt) traces the same first cause, larger: the threshold node crosses its level
5.2 us after the stage output passes the restore trip, and p falls 2.0 us later still. Read at
the stage outputs the transistors give 147, 251 and 117 ns/mV, close to the old model's 160,
255 and 134; read at the threshold nodes 223, 376 and 171. rail_b falls in about 0.9 us there, and vsp falls
with it from 0.368 to 0.335 V at mid-supply; at tt it falls in about 100 ns, and vsp by 28 mV.

Attempt 1. The law's state is now the rail, both stage outputs and both restore threshold nodes,
with C dv/dt = I(v) and C the capacitance matrix of those nodes: each node's total on the
diagonal, and the couplings between them (vsp to each output, output to output, each output to
its threshold node) from the extracted netlist, plus the threshold stage's device coupling from
an AC bench. The threshold node's current comes from a DC table of restore_inv's first stage
(restore_probe, the cell's own text with n1 brought out as a port), and a crossing is the node
passing the level at which p crosses mid-supply in the restore DC transfer (0.310 V at tt). rail_b's
edges move every node by the charge that a transient of the blocks measures on the held rail and
outputs, plus the drawn wiring to rail_b (at mid-supply the rail steps 16 mV down at tt and
31 mV at ss, 0 C, to 0.326 V there). The charge bench now carries every wiring capacitor of
the drawn core onto its blocks' nodes (xrp_n1 onto xrp.n1), measures its delays from the
threshold nodes, and gives the pulse at p and m against the nodes' crossings: p's fall pulls m
through their 6.7 fF of wiring, so the pulse shrinks by about 0.8 at tt. The model reads its
pulse per mV through that transfer. The stage table starts at -50 mV, because the falling
rail_b edge takes the outputs below vss. Runs build/a3_pg_tt and build/a3_pg_ss_cold (pulse_gain),
build/a3_model_tt and build/a3_model_ss_cold (model):

| row | tt | ss_cold |
|---|---|---|
| model_pulse_gain, % (25 allowed) | 19.1 (model 6.52 / 8.76 / 5.24 ns/mV) | 14.9 (model 191.6 / 324.2 / 148.8) |
| model_pulse_gain_rail2, % | 9.9 | 14.3 |
| model_rail_shift, points (10 allowed) | 9.8 (model 11.0 / 7.0 / 16.8 %, transistors 14.5 / 7.0 / 26.6 %) | 0.7 |
| model_agreement, % (25 allowed, tt) | 18.0 (67.7 against 82.5 kHz) | 29.4 (5.55 against 7.86 kHz) |
| thd, % (2 allowed, ss_cold) | 0.160 | 2.30 |
| model_slew_fall, V/ms (2 allowed, ss_cold) | 17.7 | no figure |
| open_loop_gain, dB | 62.8 | 67.2 |

The three pulse-gain rows are met at both corners, and model_agreement at tt. The model's THD at
ss, 0 C is now 2.30 %, beside the transistors' 2.29 % (make thd), and misses the specification's
2 %: with the drawn wiring on the charge bench, its down pulses start 1.19 us late (0.80 us
before), against 1.34 us on the extracted core's pulse bench. model_slew_fall has no figure at
ss, 0 C: the model follower does not settle at mid-supply + 100 mV (5.8 mV between the halves of
its last 20 cycles), where its pulse gain is about 720 ns/mV. The transistors ring there too,
92 mV p-p between 0.260 and 0.352 V, but as a steady oscillation whose mean settles, so their
slew is read (2.24 and 2.18 V/ms, slew bench at ss_cold, run build/slew_ss_cold); the model's
ringing is irregular and never settles in the mean. The model bench now prints the
figures of the measures that did not fail, so that the thd row still gets its figure. The kit
capacitor that doubles the rail at tt is now 7.88 um a side, since the model's C_rail rose from
117.2 to 128.9 fF with the threshold nodes held in the node bench.


## Second revision, open-loop study: three candidates (open)
The open-loop study (benches/study.py, `make study CORNER=...`) holds out at mid-supply and at
+-50 and +-100 mV, steps the input difference from 1 to 200 mV both ways, and reads the charge
per cycle, the gain per cycle G (charge per mV over 10 pF, at 1 mV against zero), vdd - vsp and
the level V_sw at which each restore output moves. Every candidate started from the flat-G
attempt of the entry above (input pfets 8 x 3/0.5, tail 2/4, stacks built alike); doc/budget.md
holds the tables. Figures are scratch runs of copies of the project under build/, on the core
drawn by the existing script unless marked schematic.

The baseline itself fails in a way that the plan did not foresee: at ff, 70 C, 0.45 V its G is
0.05 at mid-supply against 0.97 at ss, 0 C, because the restore moves at 355 mV while vsp sits at
360 mV, so both stage outputs reach the rail before either crossing is read and the pulse is
compressed. At tt it is 0.42 to 0.83 and at ss, 0 C 0.90 to 1.96 over +-50 mV. It draws about
234 nA at tt.

1. Degenerated pair (rule 4a): two half tails 0.5/4 on rails vspp and vspm, joined by
   replicas of the input pfets gated by the inputs (2 x 2 x 3/0.5), input pfets 16 x 3/0.5
   (n-wells on vdd: with the wells on the rails ff, 70 C lost its crossing), restore threshold
   stage 0.42/2 and 8/0.5,
   pull-down current set by an nfet at L = 0.25, which gains on the L = 4 tail from ss, 0 C to
   tt about as the pull-up pfet does (x 21.8 against x 20.6, DC per um; x 12.9 at L = 0.5).
   The figures of this item were taken with the join's n-well floating (next entry).
   G is flat over the level at ss, 0 C (0.96 to 1.00 up over +-50 mV), 0.51 to 0.64 at tt, and
   the charge per mV at 200 mV is 86 % of that at 1 mV (baseline 58 %). With the stacks 1.2x
   G is 1.06 to 1.37 at ss, 0 C and 0.58 to 0.73 at tt; with them
   (schematic, estimated wire loads of 310 fF): bandwidth 8.84 kHz, overshoot 6.9 %,
   step_phases 13.4 % (main: 111 %), 162 nA at tt, follower at ff, 70 C, 0.45 V 12.3 mV (main:
   56.9 mV), but slew 1.77 / 1.43 V/ms. Cause: G came back through a longer t_x (slower half
   tails, lower restore trip), not through driver current, and slew is the driver current times
   its duty; a wider drive (1.4x) overshot 30.9 %. At ff, 70 C, 0.45 V G is 0.06 to 0.19: vsp
   sits 3 to 15 mV above V_sw there. The cells are kept as an attempt
   record, doc/attempts/second_revision_degenerated_pair.md. Not on main: it misses slew_rise
   and slew_fall, which the present circuit meets.
2. Time-ratio boost (rule 4b): a copy of the tail feeding a 1.5x copy of the pair gated by the
   lagging input (so that it sees the tail's headroom), a timer node, a detector as the restore
   threshold stage at half width, and a boost pfet and nfet of some 43 nA at ss, 0 C enabled by
   a NOR of the detector and both restore outputs. In this layout the boost hardly joins: the
   copy pair's drains and the script's wiring put 31 to 35 fF on the timer nodes against some
   58 fF on a stage output, so the timer ramps no faster than the stage. Slew 2.12 / 0.92 V/ms,
   313 nA at tt, and the core's wiring grew to 519 fF. A copy of the tail that did not see the
   tail's headroom joined at a few mV at mid-supply + 100 mV and set off a 253 to 406 mV
   bang-bang cycle (design review W3). Not kept; the timer needs nodes of a few fF, that is the
   hand-drawn core.
3. Restore referred to the floating rail (rule 1): a restore powered from vsp cycled at 152 us at
   ss, 0 C (every stage works at |Vgs| <= vsp, tens of pA per um), and with only its threshold
   stage on vsp it never left the reset, because vsp is not driven in the reset and a low vsp
   reads as a crossing. A restore that answers sooner (threshold node set in the reset, only
   discharged in the rising phase, 8/0.5 nfet) lowers V_sw from 336 to 300 mV at ss, 0 C, and
   drivers that track the tail (pull-up 1.5/1, pull-down 4/0.15) bring the corner ratio of G
   from 2.0 to 1.34 up and 0.98 down; but bandwidth 3.7 kHz, slew 0.79 / 0.70 V/ms and 268 nA at
   tt. A lower V_sw costs about 15 to 20 mV per doubling of the threshold nfet. Not kept.
Why ff, 70 C, 0.45 V fails in all three: with a tail of L = 4 and a pair of L = 0.5 the pair's
Vsg at half the tail is 45 to 135 mV there against 180 to 200 mV at ss, 0 C, while V_sw stays near
0.66 to 0.79 vdd at every corner, so a stack that closes at ss, 0 C leaves no room at ff, 70 C. A
restore referred to a driven floating rail, or a pair and tail of like lengths, is the way on;
neither is built. Slew at ss, 0 C needs a faster cycle as well as a wider linear range: one cycle
moves out by at most G times the linear range, and the drawn wiring halves the cycle.

## Second revision, degenerated pair closed on the drawn core (open)
The first cut of the degenerated pair (entry above) was drawn by the layout script, which now
draws a pair with two sources (its units separated by the join's fingers, the half tails
mirrored), and run closed loop on the extraction (315 fF of wiring against the estimated 310 fF).
Runs are scratch copies of the project under build/, step and slew benches at ss_cold and the idd
bench at tt, drawn core unless marked schematic.

1. The join had no vdd port, so its n-well floated in every schematic run of the study. With the
   port (and the well on vdd, as drawn) the first cut gives slew 1.69 / 1.20 V/ms, bandwidth
   2.68 kHz, overshoot 5.2 % and 161 nA at tt: the join's body effect weakens it, and the study's
   figures for this cut are to be taken again. Fixed in the record.
2. The reset took about 10 us of a 36 to 50 us cycle at ss, 0 C: once the stage output has fallen,
   the restore's threshold node rises only through its long 0.42/2 pfet against the W = 8 nfet's
   drain. A reset pull-up of that node (two pfets in series, gated by the inverted rail_b and by
   the stage output, so that it acts only in the reset and only once the stage is back) brings
   the reset to 4 to 5 us: slew 1.76 / 2.07 V/ms. But bandwidth 2.92 kHz and overshoot 31.9 %.
3. The 10 mV steps then crept: after two cycles of G near 1 the last 2 to 3 mV closed at about
   0.7 per cycle. The two rails float in the reset and only the input-gated join evens them, so
   their difference carried over from cycle to cycle as a slow state. A pfet that joins vspp and
   vspm in the reset (gate on the inverted rail_b) removes it: bandwidth 4.31 kHz, overshoot
   17.0 %, but slew 1.57 / 2.04 V/ms, since that memory had lengthened the pulses of a large step.
4. A faster cycle through wider half tails, with the output stacks scaled alike to hold G: tails
   0.75 / 1.0 / 1.25 / 1.5 (drivers 1.25 / 1.5 / 1.75 / 2.0 times the first cut's) give slew
   2.14 / 1.85, 2.38 / 2.11, 2.59 / 2.25 and 2.74 / 2.54 V/ms, bandwidth 4.31, 5.17, 5.46 and
   8.52 kHz, overshoot 17.5, 14.1, 53.0 and 77.4 %. Tails 1.0 with drivers 1.5 meets slew,
   bandwidth and stability at ss, 0 C (2.38 / 2.11 V/ms, 5.17 kHz, 14.1 %), but draws 274.7 nA at
   tt (restore 99.9, look-up and rail_b 58.8, tail 60.7, gates 44.8, pulses 10.5 nA), against
   the specification's 200 nA and the present circuit's 172 nA. Without the reset pull-up it
   draws 226.5 nA (restore 77.9 nA); with the threshold nfet at W = 4 it draws 284.1 nA. It also
   settles 3 to 5 mV off the input at every level, from the drawn asymmetry of the two sides
   (vspp 4 fF more than vspm, fm 2.7 fF more than fp), against under 1 mV on the schematic.
5. With the wiring cut to the 80 fF of the hand-drawn core's budget (schematic, the estimated
   loads scaled by 0.26), tails 1.0 and drivers 1.5 give 2.33 / 2.04 V/ms, 4.64 kHz, 4.1 % and
   253 nA at tt (follower bench at 0.5 V); tails 1.5 and drivers 2.0 give 2.54 / 2.36 V/ms,
   5.06 kHz, 5.2 % and 295 nA. Less wiring lowers G with C_n, so the cycle gains but the drivers
   must grow to keep G, and the current stays over budget.
6. The same reset pull-up on the present circuit: the follower rings (step overshoot 144 %, a
   120 mV ring fills the slew bench's window); with its stacks at 0.75x 35.1 % and 14.1 kHz,
   slew 1.82 / 1.94 V/ms; at 0.6x 40.4 %, 7.45 kHz, 1.55 / 1.37 V/ms. The present circuit holds
   only through the dead band of its down pulses (thd row), and a faster reset does not change
   that. Not kept.
7. Sized for the hand-drawn core's 80 fF (schematic, estimated loads): with less on the stage
   outputs G falls with C_n, so the half tails can be narrower and the stacks wider for the same
   bandwidth. Half tails 0.6/4, pull-up 1.5x and pull-down 1.2x the second cut's, the restore's
   output stage at half width: 195 nA at tt; at ss_cold 6.88 kHz, 4.7 %, slew 2.99 / 2.91 V/ms,
   step_phases 6.15 %; overshoot 7.7 % at tt, 13.0 % at ff_hot, 4.8 % at sf_hot; follower at ff,
   70 C, 0.45 V 5.5 mV. Half tails 0.5 with the pull-up 1.44x: 171 nA, 5.31 kHz, 15.1 %, 2.70 /
   3.83 V/ms. But G is not flat: at ss_cold 0.44 / 0.53 at - 50 mV, 0.54 / 0.69 at mid-supply,
   0.81 / 1.14 at + 50 mV and 1.50 / 2.32 at + 100 mV, and 0.32 to 0.57 at tt (study at 1 mV),
   so the join no longer flattens it once its n-well is on vdd and the tails are wider. With the
   script's wiring this cut rings (71 % at ss_cold) and draws 225 nA. Over 20 mismatch samples
   at ss_cold (schematic, step and slew benches): bandwidth 4.04 to 9.62 kHz, 4 under 5 kHz;
   overshoot 3.5 to 29.1 %, 2 over 20 %; slew 1.85 to 3.50 V/ms rising (1 under 2) and 2.53 to
   4.70 falling (present circuit: 6, 18, 12 and 7 samples out). But the settled error spreads
   with a sigma of 12.9 mV (up to 40.9 mV), against offset_sigma's 8 mV at tt. Kept as
   doc/attempts/second_revision_3.md, for the hand-drawn core.
8. The third cut on a first hand-drawn core (placements and wires listed for this core, no
   router; 145.9 fF of wiring against the script's 325 fF, every P / M mate within 3.4 %):
   overshoot 25.7 % at ss_cold, 192.7 nA at tt. The script draws the output stacks' wide devices
   in fingers of at most 4 um, whose model bin gives about twice the loop gain of the schematic's
   single devices (on the schematic the split alone took bandwidth from 6.1 to 12.1 kHz). With
   the stacks at 0.8 of their widths: 15.0 kHz, 12.4 %, step_phases 21.0 %, slew 2.90 / 2.05 V/ms
   at ss_cold, 8.8 / 13.4 / 17.2 % at tt, ff_hot and sf_hot, 188.3 nA at tt (restore 58.6, look-up
   and rail_b 44.4, tail 47.0, gates 29.9, pulses 8.3 nA), follower 16.1 mV at ff_hot and 37.5 mV
   at ff_hot, 0.45 V. Every settled level sits 6.7 to 16.1 mV off the input against under
   1.5 mV on the schematic, not yet traced. Kept as doc/attempts/second_revision_4.md; the fix of
   the bins is to write the stacks in cells/out_driver.spice as the fingers that are drawn.
Cause: slew at ss, 0 C is the cycle at mid-supply + 100 mV, where the half tails run in triode
(vdd - vsp about 25 mV); a faster cycle there costs tail and driver current at tt in proportion,
and this cut spends more charge per cycle than the present circuit (about 310 against 179 fC at
tt: the 16-finger pair, the W = 8 restore nfet, the larger stacks and 315 fF of wiring). The
restore pair's share (78 to 100 nA against its 40 nA budget) is mostly the switching of p, m
and its inner nodes: a feedback that cuts the threshold stage's pull-up once n2 has risen left it
at 102 nA, and half tails at L = 2 (same W/L) raised the cycle at tt and the total to 296 nA. The
script's wiring on the nets that swing each cycle (about 235 fF: rail_b, p, m, fp, fm and the
inner nodes) comes to some 100 nA at 0.5 V and 887 kHz, an estimate from C V f, which is why the
third cut waits for the hand-drawn core. The best cut on the script's layout (tails 1.0, drivers
1.5, reset pull-up, rail equalizer) is kept with the layout script's change as
doc/attempts/second_revision_2.md.

## Model: the charge bench stopped at a reset with the rail doubled
With Q(dt) sampled at 20 widths, the phase-chain deck of the pulse_gain bench stopped at tt on
the copy with the rail doubled ("timestep too small", trouble with node vout#branch) at the
reset after its widest down pulse, in the whole run of CI. The PWL corners of vfp and vfm fell at
one instant there; tighter or looser tolerances, half the step limit, maxord = 2, rshunt and the
trapezoidal rule all stopped at the same instant, while moving vfm's corner by 1 ns ran. The
stimulus now releases M's output a hundredth of the fall after P's: pulse_gain at tt then gives
18.3 %, 9.05 % and 9.89 points (rows met, runs build/sim/pg_tt and pg_ss), and the model's
figures at tt and ss_cold move by under 0.1 % (build/sim/model_fix).

## Falling 10 mV steps left to leakage (open)
The bw_phases bench (10 mV steps up and down at mid-supply and +-50 mV, eight phases each,
locked to rail_b) reads 0.376 kHz at ss, 0 C on the extracted core: the falling step at
mid-supply - 50 mV at every phase (0.38 to 0.39 kHz), the rising steps there 3.90 to 4.69 kHz,
the falling steps at mid-supply 0.74 and 4.95 kHz at two phases. The step bench had read only the
rising step at mid-supply. Cause: a down pulse starts when dn rises through the NOR's two series
pfets and ends on m's edge, so crossing differences under about 1.3 us give no charge. The first
down pulses close about half of a falling step; the last 4 to 5 mV then close by leakage, some
0.06 mV a cycle. Attempts on the extracted core at ss, 0 C (doc/attempts/
follower_bandwidth_phases_1.md to _4.md):
1. A fast pull-down beside the decode-gated one, gated by up and an enable armed from the start
   of the rising phase: 4.06 kHz and 98.5 % over the phases; wider, 538 to 1820 %.
2. Pulses built alike (not p next to out, the enable at the rail) and a pull-up with its n-well
   on out, whose current falls with the output level: every phased step holds (6.24 kHz, at
   most 35.5 %), but slew 3.26 / 0.98 V/ms; wide enough for the falling slew (W = 3), 143 %.
3. As 2 with the decode-gated pair back for long pulses: falling slew 1.58 to 3.57 V/ms with the
   phase, and 97 to 153 % at mid-supply + 60 mV.
4. As 2 with a long-pulse path that stops at an early trip on M's stage output: the flags' load
   slows both stages and the up pulses overshoot 65 to 66 %; no lvt inverter that the stage
   output can carry puts the trip more than about 44 mV under the restore's.
Why: at the top of the window a 10 mV error already gives a crossing difference of several us,
close to what a 200 mV step gives, so neither a delay nor a dead band can tell the two apart
there; the charge that the falling 200 mV step needs, given on every small error, rings at
mid-supply + 50 mV. Attempt 2 shows the small-signal part can be met; the falling slew then needs
a long-pulse path that acts on the error in mV, not in time (compare the design review's W3 and W4
on the second revision). Not fixed.

## Slew read over eight phases at ss, 0 C (open)
The slew_phases bench (200 mV steps between mid-supply -+100 mV, up and down, eight phases each,
locked to rail_b) reads 1.92 V/ms rising and 1.19 V/ms falling at ss, 0 C on the extracted core;
the slew bench had read one step of each edge at one phase (2.24 / 2.18 V/ms). Rising: the
output climbs by one pulse a cycle, some 50 mV in 18 to 23 us, so the 20-80 % band spans two or
three pulses by the phase (1.92 to 3.19 V/ms; under 2 at four phases). Falling: at mid-supply +
100 mV the follower rings (92 mV p-p on the levels bench, design review V10), and at two phases
the ring's low swing passes the step's 20 % level a cycle before the input edge, which the
measurement counts into the edge (1.57 and 1.19 V/ms; 2.14 to 2.25 at the other six). Attempts
on the extracted core at ss, 0 C (doc/attempts/slew_phases_1.md to _3.md):
1. More pull-up (xmpu1 1.8 and 2.0 um): 1.93 V/ms, and the step bench overshoots 109 to 112 %.
2. A pull-up with its n-well on out: 1.87 to 2.26 V/ms rising, 1.49 to 2.24 falling, and 87 to
   98 % on the step bench.
3. A shorter reset phase through a wider restore sharpening nfet: the reset stays 4.4 us, as n2
   follows n1's slow rise; 1.90 to 1.91 V/ms and 112 to 113 % on the step bench.
Every variant moved the step bench's one step at mid-supply + 50 mV to another phase and read
87 to 113 % there, against 15.0 % on main: the stability row at ss, 0 C holds at its phase only
(stability_phases, 111 %), so more charge per cycle, or a cycle of another length, breaks it.
The margin the rising edge needs is the gain per cycle that stability_phases lacks (V9). Not
fixed.
