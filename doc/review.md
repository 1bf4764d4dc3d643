# Review findings and their tests

Each finding of the design review of the plan (doc/design_review.rst) is listed with the test
or run that covers it and its result now. Results are schematic figures from the whole sign-off
run that README's table comes from, unless the row says otherwise.

| finding | covered by | result now |
|---|---|---|
| R1, a held C-element made the pair an integrator | pulse bench, row pulse_growth (tt, ss_cold) | met: growth 0.9999 at tt, 1.0002 at ss_cold |
| R2, loop gain grew with the input level | step bench, row stability (every corner, worst of 10 mV steps at mid-supply and +-50 mV); follow bench, row follow_ripple | stability met at every corner: 1.0 % at tt, 4.0 % at ss_cold, 6.8 % at ff_hot; ripple met (0.9 mV worst) |
| R3, short pulses swallowed by gate edges | pulse bench, rows pulse_charge and pulse_match (tt, ss_cold) | both missed: charge holds only from 18.9 % of t_x at tt and 14.3 % at ss_cold; up and down differ by 70.6 % at tt, 18.1 % at ss_cold. The transistor THD run at ss_cold is not built yet |
| R4, the model had no floating rail or carried state | model rows | not built yet (signoff/pending: model) |
| R5, rail leakage at ff, 70 C, 0.45 V | rows follows_hot_low_supply, startup_hot_low_supply, startup_hot_low_supply_yield | all missed: 90 mV, start_ok 0, 1 of 40. The cause found is headroom above the input, not leakage (doc/failures.md); the reset phase no longer relies on the stage nfets |
| R6, slew read on the averaged output | slew bench (20-80 % of the raw output), rows slew_rise and slew_fall | the bench reads the raw output; both rows missed at ss_cold (1.45 and 1.05 V/ms). The comparison with I_drv / C_L from the pulse bench is not automated yet |
| R7, fixed-length decks broke the CI time | every deck is sized in limit cycles (benches/lib/probe_cycles.inc); whole run timed | met: about 7 min on 8 cores; f_lc 5.7 MHz at ff_hot (<= 20 MHz) |
| R8, planted faults that could not fail their rows | [[fault]] entries | the logic fault (C-element set and reset swapped) fails lut_logic at every corner; the two circuit faults and the layout fault are not planted yet (signoff/pending) |
| g per cycle written wrongly | idd and follow benches print f_lc at every corner | f_lc 57.5 kHz at ss_cold, 1.25 MHz at tt |
| polarities named differently | each netlist states its inversions; lut bench, row lut_logic | met: 0 errors at every corner |
| restore_inv's mismatch left out of the offset budget | offset bench, row offset_sigma (40 samples, tt) | met: 4.96 mV |
| stale start_ok, step levels not from settled output | startup and step benches and their tests (tests/test_measure.py, tests/test_edges.py) | start_ok prints 0 on a failure (seen at ff_hot, 0.45 V); step levels come from the settled output, and an unsettled level prints nothing |
| stability at the slow corner alone | row stability at every corner | see R2 |
| falling phase too slow at ss_cold (second reading of the plan) | follow and idd benches on the first cut at ss_cold; follow and step at every corner now | held on the first cut (107 us falling phase, cycle stopped at mid-supply + 50 mV); fixed by the reset phase: follows met at every locked corner |
