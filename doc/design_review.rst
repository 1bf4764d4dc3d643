Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases through it at the
worst corner, and was fixed where a case failed. A second reading of the plan added one case on
the falling phase. The change of architecture that followed (the reset phase) was reviewed the
same way, by simulating the cases below on the schematic, and the first circuit was reviewed
again at the locked corners and the process skews (V1 to V8, and V9 found while mending them).
Each row names the test or run that
covers the case and its result in the whole sign-off run that README's table comes from
(extracted core for every bench of the whole OTA), unless the row names another run.

Labels: R for the review's main findings, L for its lesser points, S for the second
reading, A for the review of the reset phase, V for the review of the first circuit, W for the
review of the second revision's plan, M and D for the review of the model and of the CI set-up.

Severity: *high* breaks a binding row or the function at some corner, *medium* costs margin or
hides a failure from a bench, *low* costs time or clarity.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 26 7 27 20 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result now
   * - R1. Phases flipped when the lagging stage crossed vdd/2; the leading stage carried its lead into
       the next phase, so the pair integrated vd and the follower held two integrators.
     - high
     - A phase ends only when both stages have reached the driven rail (rail_sense into the
       C-element).
     - pulse bench, row pulse_growth (tt, ss_cold)
     - pulse bench prints nothing at tt now (signoff/pending); growth was 1.000 before the stacks changed
   * - R2. Rails driven hard to vdd and vss made each stage's ramp exponential in its input level, so
       the phase gain grew from 0.25 at mid-supply to 2 to 5 at +-100 mV at ss_cold.
     - high
     - The rail driver is the tail current of the pair; g_ph <= 0.5 at mid-supply, <= 1 at every
       level held; overshoot read on the raw output at mid-supply and +-50 mV.
     - step bench, row stability (every corner); follow bench, row follow_ripple
     - stability met: 7.1 % at tt, 15.0 % at ss_cold, 6.1 % at ff_hot, but 18 of 20 mismatch samples at ss_cold over 20 % (stability_mismatch, open); ripple met (0.95 mV worst)
   * - R3. Short pulses were swallowed by a decode gate's slow edges on a large driver gate, giving a
       dead band of 2 to 10 mV.
     - high
     - Output stacks gated directly by the restore outputs; charge per pulse within 10 % of
       I_drv dt down to 3 % of t_x, up and down matched.
     - pulse bench, rows pulse_charge and pulse_match (tt, ss_cold)
     - pulse rows not printed (signoff/pending); THD at ss_cold 2.30 % from the model, 2.29 % on
       the extracted core (`make thd`, open in doc/failures.md)
   * - R4. The model's crossing law had no floating rail and no carried state, so it could fit 25 % at
       tt and still miss the level and corner dependence.
     - medium
     - The model carries every node from phase to phase: the rail, the stage outputs and the
       restore threshold nodes, coupled through the drawn wiring, currents from DC tables of
       fi_stage and of the threshold stage.
     - model bench: rows thd, model_agreement, open_loop_gain, model_slew_fall, model_slew_fall_typical; pulse_gain
       bench: rows model_pulse_gain, model_pulse_gain_rail2, model_rail_shift (tt, ss_cold)
     - pulse per mV met (pulse_gain bench, whole run): 19.1 % at tt and
       14.9 % at ss_cold, 9.9 % and 14.3 % with the rail doubled, rail shift 9.8 and 0.7 points
       apart; model bench (whole run): bandwidth within 18.0 %
       at tt, THD 2.30 % at ss_cold (missed, transistors 2.29 %), no falling slew figure at
       ss_cold (the model follower does not settle at mid-supply + 100 mV); doc/failures.md
   * - R5. At ff, 70 C, 0.45 V the off rail pfet's leakage into the floating rail beat the FI nfets,
       and the limit cycle stopped; no locked corner combines these.
     - high
     - Sizing rule on rail leakage; follow and start-up at ff_hot with vdd = 0.45 V.
     - rows follows_hot_low_supply, startup_hot_low_supply, startup_hot_low_supply_yield
     - missed: 56.9 mV, start_ok 0, 8 of 40 samples
   * - R6. Slew read on the cycle-averaged output turned 3 V/ms into 1.5 to 2.3 V/ms.
     - medium
     - Slew is the 20-80 % slope of the raw output.
     - slew bench, rows slew_rise and slew_fall
     - met on nominal devices: 2.25 V/ms rising, 2.18 V/ms falling at ss_cold, extracted; the mismatch rows are open
   * - R7. Decks of fixed length run thousands of cycles at ff_hot and break the CI time.
     - medium
     - Every deck measures f_lc first and is sized in limit cycles.
     - every bench (probe_cycles.inc); CI time in doc/budget.md
     - .ci/run on a clean clone: 11 min 53 s on 8 cores
   * - R8. The planted faults would not fail the rows named (a 2:1 FI slip moves follows by 12 mV; a
       driver slip moves model and transistors together).
     - medium
     - A decade slip on one input stage's signal device (the pfet since the reset phase) and on
       the pull-down; layout faults rebuild the extraction.
     - [[fault]] entries of signoff/digota.toml (look-up, input stage, pull-down, digital view) and
       signoff/digota_core.toml (dropped via)
     - input-stage fault (reset gate to vss) fails follows_typical; logic fault fails lut_logic; layout fault fails lvs;
       pull-down fault (current-setting nfet at 0.42 um) fails model_slew_fall_typical (the model's
       falling step at tt does not settle, model bench on a patched copy; 17.7 V/ms without it); digital-view fault
       (set and reset swapped) fails lut_view_bench (38 failures)
   * - L1. g per cycle was written as I_drv T / (n U_T C_L), which overstated the f_lc needed.
     - low
     - g per cycle is 2 I_drv t_x / (n U_T C_L); f_lc >= 60 kHz at ss_cold.
     - idd bench (f_lc at every corner)
     - f_lc 49 kHz at ss_cold, 973 kHz at tt (extracted, scratch follow runs)
   * - L2. The switching law and the netlists named polarities differently.
     - low
     - The law is written for a, b (stage above vdd/2); each netlist states its inversions.
     - lut bench, row lut_logic
     - lut_logic met, 0 errors at every corner
   * - L3. The offset budget left out restore_inv's threshold mismatch.
     - medium
     - Included, referred to the input.
     - offset bench, row offset_sigma
     - offset_sigma met: 6.02 mV
   * - L4. A failed start-up could print a stale start_ok; step levels were not taken from the settled
       output.
     - medium
     - start_ok prints 0 on a failure and needs 20 rail_b edges in the last 30 cycles; 10 % and
       90 % from the settled levels.
     - startup and step benches, with their measurement tests
     - as before; their tests pass
   * - L5. The nfet-side ramp spreads only 8.5x from ss_cold to tt, so stability is not settled at the
       slow corner alone.
     - medium
     - The stability row runs at every corner.
     - step bench, row stability
     - see R2
   * - S1. At ss_cold with the input at mid-supply - 50 mV, the FI nfet alone sets the falling phase:
       at 15 pA/um and 0.6 fF/um no width reaches t_x <= 7.7 us, so g_ph is about 2.3 and a 10 mV
       step overshoots some 130 %.
     - high
     - The case held, and worse: the first cut's falling phase was 107 us at mid-supply and
       276 us at mid-supply - 50 mV at ss_cold, and the cycle stopped at + 50 mV. The falling
       phase is now a reset at full gate drive and carries no signal.
     - follow and step benches at ss_cold; doc/budget.md
     - fixed by the reset phase: follows met at every locked corner

Review of the reset-phase architecture
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 7 27 20 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result now
   * - A1. Both stages are reset together, but their crossings differ by a few ns through mismatch;
       the driver turns that into charge that does not follow the input.
     - medium
     - Both output stacks are enabled only in the rising phase.
     - offset bench, row offset_sigma
     - offset_sigma met: 6.02 mV
   * - A2. rail_sense released the reset while the stage outputs were still at 0.1 to 0.3 V, so each
       rising phase began from a different level (an integrating lead again).
     - high
     - Schmitt stage resized: rising trip near 0.72 vdd, falling trip near 0.4 vdd.
     - pulse bench, row pulse_growth
     - rail_sense removed; reset ends on the restore outputs (see V1)
   * - A3. The down pulse passes one inverter more than the up pulse (a from p), and the L = 0.5
       pull-up spread between corners far more than the nfet pull-down (1.66x stronger at tt,
       0.63x at ss_cold): down pulses were lost at tt and the follower sat 9 to 14 mV high at
       mid-supply - 50 mV.
     - high
     - Pull-up at L = 0.35, which spreads as the nfets do; now 1.7 mV at tt. The one-inverter
       skew remains (pulse_match 70.6 % at tt).
     - pulse bench (rows pulse_charge, pulse_match); follow and step benches at mid-supply - 50 mV
     - pull-up now a two-device stack; pulse rows not printed
   * - A4. The weak-inversion restore stage moves only some 4 n U_T past its trip, so with the trip
       near vdd/2 it read the crossing after the leading stage had reached its rail: a 10.8 ns
       difference reached the driver as 2 ns at ff_hot.
     - high
     - Threshold stage with a lower trip and more current at the trip; 4 ns in the same case.
     - pulse bench; follow bench at ff_hot
     - restore threshold nfet now W = 4
   * - A5. In the tail regime the shared rail sits only the input pfets' Vsg above the input, some
       60 mV at ff_hot with 16/0.35 devices, so below mid-supply the stage outputs cannot pass the
       restore threshold in time; longer devices leave the tail regime at ss_cold + 50 mV.
     - high
     - Input pfets at L = 0.42 as a compromise: follows met at every locked corner (22.4 mV
       worst); the follower at ff_hot, 0.45 V (90 mV) remains open.
     - rows follows, stability, follows_hot_low_supply
     - input pfets 4 x 3/0.5: follows met at every locked corner (21.9 mV at ff_hot)
   * - A6. The pull-down's loop gain is highest at ss_cold (the nfet driver spreads less than the pfet
       tail), and the stages lose headroom at mid-supply + 50 mV: a 10 mV down-step overshot
       169 %.
     - high
     - Pull-down stacks narrowed; 4.0 % now, at the cost of slew (1.05 V/ms falling at
       ss_cold, open).
     - step bench, row stability
     - see R2

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 7 27 20 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result now
   * - V1. Slew lost to dead time: the rising phase waited while the lagging stage crept from the
       restore trip to 0.72 vdd (73 us cycle at ss_cold).
     - high
     - The look-up ends the rising phase at the restore crossings; two-device output stacks.
     - slew_rise, slew_fall, stability, stability_phases
     - slew and stability met on nominal devices (2.25 and 2.18 V/ms, 15.0 %), but 111 % over eight
       phases (stability_phases) and the mismatch rows missed: see V9
   * - V2. The signal window leaves the tail regime at fast and skewed corners (restore trip above
       the stage outputs' ceiling).
     - high
     - Restore trip lowered, input pfets at L = 0.5; a trip of like devices not built.
     - follows_hot_low_supply; doc/corners.md
     - missed: 56.9 mV at ff, 70 C, 0.45 V; fs fails (doc/corners.md)
   * - V3. The pull-down's gain per cycle leaves its budget at sf.
     - high
     - Not fixed: a driver current that tracks the tail is not built.
     - doc/corners.md; signoff/pending skew_sf
     - open
   * - V4. Up and down pulses take unequal paths.
     - medium
     - Not fixed. Stacks built alike from matched inverters match the pulses (1.44 % at tt,
       attempt), but remove the dead band that holds the loop at ss_cold (V9); three attempts in
       doc/failures.md.
     - pulse_growth, pulse_charge, pulse_match
     - not printed at tt; 167.7 % and 146.9 % at ss_cold (signoff/pending)
   * - V5. Thresholds that must stay ordered were made of unlike devices.
     - high
     - rail_sense removed: the reset ends on the restore outputs themselves, so no second
       threshold must keep its order. The look-up's pfets are L = 0.5, so that it works at fs.
     - startup_yield; lut_logic; doc/corners.md trip and lut rows
     - startup_yield met, 40 of 40; lut 0 errors at every crossing (doc/corners.md)
   * - V6. Bandwidth, slew and stability rest on tiny pull-up devices.
     - high
     - Current-setting devices of 0.8 and 1.5 um2. One 8 um2 pull-up device halves the current's
       spread (8.3 % against 15.5 %) but slows m and rings; the ringing at mid-supply + 50 mV,
       not the drivers, dominates (V9).
     - follower_bandwidth_mismatch, stability_mismatch, slew mismatch rows (20 samples)
     - missed (signoff/pending)
   * - V7. Lighter loads destabilise the follower.
     - medium
     - The datasheet rates 10 to 50 pF from the load sweep (make sweep-load, doc/sweeps.md); the
       stability row at 10 pF is the row at the lightest rated load. A drive that keeps the gain
       per cycle well under 1, which would widen the range, is not built (V9).
     - make sweep-load, extracted, ss_cold and tt at 2, 5, 10, 20 and 50 pF; stability row
     - step bench holds 20 % from 10 to 50 pF at both corners (15.0 % at 10 pF, ss_cold); over
       eight phases 20 and 50 pF hold (6.87 and 0.249 %) and 10 pF reads 111 % at ss_cold
       (stability_phases, open); 5 pF 622 % (ss_cold) and 46.5 % (tt)
   * - V8. The idle pull-up leaks into the output at hot corners.
     - medium
     - Pull-up switch at L = 0.5 (12 against 65 nA/um at ff, 70 C).
     - follows at ff_hot
     - met: 21.9 mV at ff_hot, extracted
   * - V9. The stability row reads one phase of a long cycle, and the slew rests on a dead band
       (found in this review, step_phases bench and the pulse waveforms).
     - high
     - Not fixed. At ss_cold a pulse free of dead band moves the output at most the gain per
       cycle times about n U_T (38 mV) per cycle, so 2 V/ms in a 19 us cycle needs a gain near 1
       at mid-supply, and the top of the window, where the input pair lacks headroom, rings. The
       present driver's down pulses start about 1 us late, which lowers the gain for small errors
       and leaves the last mV of a falling step to leakage (V11). A wider linear range of the
       pair or a drive that grows only for long pulses is the way on; four attempts in
       doc/failures.md.
     - stability_phases (new row, every corner); stability_mismatch; pulse rows
     - missed: 111 % at ss_cold (1.5 % tt, 6.2 % ff_hot, 0.8 % sf_hot)
   * - V10. The follower rings at the top of its rated input range: 91.6 mV p-p at mid-supply +
       100 mV at ss_cold on the extracted core, inside the 0.4 to 0.9 vdd then rated.
     - high
     - The datasheet now rates mid-supply +-50 mV, where error and ripple hold at every corner of
       signoff/digota.toml. The flat gain per cycle that would widen it (second revision) is not
       on main; the ripple row over mid-supply +-100 mV is to come with that circuit.
     - levels bench (`make sweep-levels`, build/sweeps/levels.log, extracted, tt, ss_cold, ff_hot,
       sf_hot)
     - ripple 91.6 mV at ss_cold, mid-supply + 100 mV; 37.6 mV of error at ff_hot, mid-supply -
       100 mV; within mid-supply +-50 mV at most 21.9 mV and 0.42 mV
   * - V11. Falling 10 mV steps close by leakage at ss_cold.
     - high
     - Not fixed; four attempts (doc/failures.md).
     - follower_bandwidth_phases (bw_phases bench, extracted)
     - missed: 0.376 kHz at ss_cold
   * - V12. The slew at ss_cold holds at the slew bench's phase only.
     - high
     - Not fixed; three attempts (doc/failures.md).
     - slew_rise_phases, slew_fall_phases (slew_phases bench, extracted)
     - missed: 1.92 / 1.19 V/ms at ss_cold

Review of the second revision (plan)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 7 27 20 20

   * - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Result now
   * - W1. A tail kept 4 U_T below vdd at mid-supply + 100 mV leaves the pair 31 mV of Vsg at
       ss_cold, and at mid-supply - 100 mV the stage outputs stop under the restore trip.
     - high
     - Rule 1 states the stack over mid-supply +-50 mV and its price; where it cannot close,
       G's flatness decides.
     - open-loop study (benches/study.py, vdd - vsp and vsp - V_sw), doc/budget.md
     - baseline at ss_cold: vdd - vsp 47 mV at mid-supply, 27 mV at + 50 mV; candidate (a)
       76 and 46 mV (join well floating). At ff, 70 C, 0.45 V vsp - V_sw is 2 to 21 mV in every
       candidate, so the stack does not close there; closed on the drawn core, (a)'s cycle at
       ss_cold, mid-supply + 100 mV is set by its half tails in triode (vdd - vsp about 25 mV),
       which sets slew (doc/failures.md, doc/budget.md "Closed on the drawn core")
   * - W2. A band of 0.25 to 0.6 for G cannot hold the bandwidth row at a 47.8 kHz cycle.
     - high
     - Band 0.55 to 1.1 from bandwidth and stability, loads rated from 10 pF.
     - open-loop study G figures at ss_cold, tt, ff, 70 C, 0.45 V
     - candidate (a), join well floating: 1.06 to 1.37 at ss_cold, 0.58 to 0.73 at tt, 0.06 to
       0.19 at ff, 70 C, 0.45 V (to be taken again with the well on vdd); no G rows in CI yet, since the present circuit is not the one they guard
   * - W3. A boost on a fixed trip near the rail answers to the level, not the error.
     - high
     - Rule 4: a time-ratio boost timed on a copy that sees the tail's headroom, or
       degeneration.
     - candidate (b) of the study, slew bench at ss_cold
     - seen in transistors: a fixed copy of the tail joined at a few mV at mid-supply + 100 mV
       and set off a 253 to 406 mV bang-bang cycle; the tracking copy did not join in this
       layout (doc/failures.md)
   * - W4. A delay on the same ramp joins too late, and a replica started every phase costs 35 to
       55 nA at tt.
     - medium
     - Replica ramp k times steeper, one gate of load, powered only during a pulse.
     - candidate (b): idd at tt, study join time
     - the timer nodes carried 31 to 35 fF of the script's wiring, as much as a stage output;
       313 nA at tt, 34 nA of it the boost's gates (schematic difference)
   * - W5. Drivers of the tail's kind spend the budget on gate charge.
     - medium
     - Tail and driver lengths chosen together; the drivers' gates a line of the idd split.
     - idd bench, split by block (benches/idd_split.py), every run of the idd row
     - present circuit at tt: gates 18.5 nA, pulses 2.1 nA of 172.0 nA; candidates (a) and (c)
       track the tail with an nfet at L = 0.25 or 0.15 instead of L = 4; (a)'s second cut, with
       stacks 1.5x for slew, spends 44.8 nA on gates and 10.5 nA on pulses of 274.7 nA (drawn
       core, scratch run, doc/attempts/second_revision_2.md)
   * - M2. The model's gain and THD depended on how Q(dt) was sampled.
     - medium
     - Q(dt) on 20 log-spaced widths from 0.3 to 80 % of t_x; gain and THD again with every other
       width; Gm at balance printed.
     - model bench, rows model_grid_gain and model_grid_thd (tt, ss_cold)
     - model bench after the grid check took the same jitter draws for both grids
       (build/sim/model_grid, commit 1dc3515): gain 3.93 and THD 4.13 % at tt, 2.63 and 4.98 %
       at ss_cold (10 allowed); Gm 811 nS at tt
   * - M5. The model dropped the idle driver's leakage at mid-supply.
     - low
     - The leakage term is kept at every output level.
     - model bench, row open_loop_gain
     - 61.7 dB at tt (62.8 before), model_agreement 18.0 %
   * - D6. .ci/run needed a Python that pip may write to.
     - medium
     - .ci/run installs its packages into a virtual environment under build/, with the system's
       site packages visible.
     - .ci/run with the distribution's Python first on the path and an empty HOME
     - see README (CI)
