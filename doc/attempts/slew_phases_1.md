# Rising slew at some phases at ss, 0 C: attempt 1

More pull-up current: xmpu1 at W = 1.8 and 2.0 um in place of 1.6, and both pull-up devices widened to 2.5 and 3 um. At 1.8 and 2.0 the worst rising slope over the eight phases moves only from 1.92 to 1.93 V/ms (falling 1.18 V/ms, as on main), because the 20-80 % band still spans three pulses at the worst phase, while the step bench overshoots 109 and 112 % at ss_cold (15.0 % on main) and step_phases 110 %. At 2.5 / 3 um the follower rings 120 mV p-p at mid-supply + 100 mV, so the phased slew bench reads nothing, and the step bench overshoots 92 %. Not kept: the stability row would fail.

This attempt was a set of scratch variants of cells/out_driver.spice on the extracted core at ss_cold, run with `signoff sim` of the slew_phases, step_phases and step benches; the rows it bears on are slew_rise_phases, slew_fall_phases, stability and stability_phases. doc/failures.md, entry "Slew read over eight phases at ss, 0 C (open)", gives the cause and the other attempts.
