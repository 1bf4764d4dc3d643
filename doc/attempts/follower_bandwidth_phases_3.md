# Falling 10 mV steps and steps at mid-supply - 50 mV at ss, 0 C: attempt 3

Attempt 2 with the decode-gated pull-down pair added back beside the fast pair, for the charge of long pulses: fast pair at W = 1.6 with the decode-gated pair at W = 2, 2.5 and 3, and the fast pair at 1.3 with 2.5. The falling slew reads 2.16, 1.58, 3.57 and 2.18 V/ms, so it moves with the step's phase, and the step bench overshoots 110, 137, 153 and 97 % on the falling step at mid-supply + 60 mV: there a 10 mV error already gives a crossing difference of several us, past the decode gate's 1.3 us, so the long-pulse path also acts on small errors at the top of the window. Not kept.

This attempt was a set of scratch variants of cells/out_driver.spice on the extracted core at ss_cold, run with `signoff sim` of the step and slew benches; the rows it bears on are follower_bandwidth_phases, slew and stability. doc/failures.md, entry "Falling 10 mV steps left to leakage (open)", gives the cause and the other attempts.
