# Down pulses short by a gate edge: attempt 1

Pull-down stack turned over (m's device at vss) with wider NOR pfets: tt q_min 73.1 %, match 97.5 %; ss_cold 51.2 %, 40.1 %; not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are pulse_growth, pulse_charge and pulse_match. doc/failures.md, entry "Down pulses short by a gate edge (open)", gives the cause and the other attempts.
