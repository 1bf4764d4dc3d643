# Down pulses short by a gate edge: attempt 2

Both stacks built alike from matched inverters on p and m: tt q_min 36.2 %, match 1.44 %, growth 1.000; ss_cold 11.9 %, 45.9 %; but the 10 mV steps at ss, 0 C overshoot 393 % and slew_fall 1.65 V/ms; not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are pulse_growth, pulse_charge and pulse_match. doc/failures.md, entry "Down pulses short by a gate edge (open)", gives the cause and the other attempts.
