# Gain per cycle at the top of the window at ss, 0 C: attempt 1

Pull-up current set by one 10/0.8 device behind a 4/0.5 switch: its spread over 20 samples 8.3 % against 15.5 % (schematic), but the nominal 0.285 V level rang (136.6 % and 222.7 %, extracted); not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are stability_mismatch, stability_phases, follower_bandwidth_mismatch, slew_rise_mismatch and slew_fall_mismatch. doc/failures.md, entry "Gain per cycle against slew at ss, 0 C (open)", gives the cause and the other attempts.
