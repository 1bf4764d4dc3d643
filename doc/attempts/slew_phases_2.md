# Rising slew at some phases at ss, 0 C: attempt 2

A pull-up whose gain falls with the output level: the switch gated by m at vdd (2/0.9 or 3/0.9) and the current device gated by up next to out (1, 1.5 or 2 um at L = 0.75), both with their n-well on out, so that forward body bias gives more current low in the window and less at its top (drawn in an n-well of its own by a changed layout script; DRC and LVS of digota_core passed). Worst slopes over the eight phases, rising / falling: 1.87 / 2.24, 1.98 / 1.71 and 2.26 / 1.49 V/ms, so the rise is met only with the widest, and the smaller ring at mid-supply + 100 mV lifts the falling edge only with the narrowest. The step bench overshoots 94, 87 and 98 % at ss_cold (falling step at mid-supply + 50 mV; 15.0 % on main), step_phases 96 to 99 %. Not kept: the stability row would fail.

This attempt was a set of scratch variants of cells/out_driver.spice and layout/digota_layout.py on the extracted core at ss_cold, run with `signoff sim` of the slew_phases, step_phases and step benches; the rows it bears on are slew_rise_phases, slew_fall_phases, stability and stability_phases. doc/failures.md, entry "Slew read over eight phases at ss, 0 C (open)", gives the cause and the other attempts.
