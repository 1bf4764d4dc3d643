# Gain per cycle at the top of the window at ss, 0 C: attempt 4

Weaker tail (1/5, 1/6) and a restore threshold stage of half size: 140 %, 168 % and 84 %; not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are stability_mismatch, stability_phases, follower_bandwidth_mismatch, slew_rise_mismatch and slew_fall_mismatch. doc/failures.md, entry "Gain per cycle against slew at ss, 0 C (open)", gives the cause and the other attempts.
