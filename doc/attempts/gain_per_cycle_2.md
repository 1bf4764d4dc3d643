# Gain per cycle at the top of the window at ss, 0 C: attempt 2

Input pfets 8 x 3/0.5 for headroom: 18.6 % nominal, 73.6 % worst over eight phases, slew 2.09 / 2.07 V/ms, follower at ff, 70 C 26.7 mV (over its 25 mV); not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are stability_mismatch, stability_phases, follower_bandwidth_mismatch, slew_rise_mismatch and slew_fall_mismatch. doc/failures.md, entry "Gain per cycle against slew at ss, 0 C (open)", gives the cause and the other attempts.
