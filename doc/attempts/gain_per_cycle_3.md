# Gain per cycle at the top of the window at ss, 0 C: attempt 3

Equal-path output stacks, input pfets 8 x 3/0.5 and the tail at 2/4: 17.2 % worst over eight phases and 16.3 kHz, but slew_fall 1.07 V/ms and 231 nA at tt; with the pull-down back at 58 nA slew 2.31 / 2.39 V/ms but 84.3 %; not kept.

This attempt was a scratch variant of the cells, run with `signoff sim` on the benches named; the rows it bears on are stability_mismatch, stability_phases, follower_bandwidth_mismatch, slew_rise_mismatch and slew_fall_mismatch. doc/failures.md, entry "Gain per cycle against slew at ss, 0 C (open)", gives the cause and the other attempts.
