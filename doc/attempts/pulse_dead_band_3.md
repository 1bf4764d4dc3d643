# Down pulses short by a gate edge: attempt 3

As 2 with the pull-down at W = 2: tt q_min 36.2 %, match 62.6 %; ss_cold 14.0 %, 21.8 %; 58.9 % overshoot and slew 1.94 / 1.25 V/ms; not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are pulse_growth, pulse_charge and pulse_match. doc/failures.md, entry "Down pulses short by a gate edge (open)", gives the cause and the other attempts.
