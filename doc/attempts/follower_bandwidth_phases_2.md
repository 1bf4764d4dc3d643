# Falling 10 mV steps and steps at mid-supply - 50 mV at ss, 0 C: attempt 2

Both pulses built alike, with a pull-up whose gain falls with the output level. Pull-down: an nfet gated by not p (a 0.84/0.5 pfet inverter) next to out, over an nfet gated by NOR(not m, rail_b); no decode-gated pair. Pull-up: the switch gated by m at vdd (2/0.9) and the current device gated by up next to out (1/0.75), both with their n-well on out, so that forward body bias gives more current low in the window (drawn in an n-well of its own by a changed layout script; DRC and LVS of digota_core passed). With the pull-down pair at W = 1.6 every one of the 48 phased 10 mV steps holds: worst 6.24 kHz (falling, mid-supply - 50 mV), overshoot at most 35.5 % over the phases (up, mid-supply + 50 mV), step bench 13 %. But the slew bench reads 3.26 / 0.98 V/ms: the pair that keeps the gain per cycle under 1 at mid-supply + 50 mV carries half the charge a falling 200 mV step needs. At W = 1 and 1.3 the falling slew is 0.50 and 0.73 V/ms; at W = 2, 2.5 and 3 the step bench overshoots 42, 72 and 143 % (falling slew 1.63 V/ms at 2.5, 2.24 at 3). Not kept: the locked slew row would fail.

This attempt was a set of scratch variants of cells/out_driver.spice and layout/digota_layout.py on the extracted core at ss_cold, run with `signoff sim` of the bw_phases, step and slew benches and `signoff run signoff/digota_core.toml --only drc,lvs`; the rows it bears on are follower_bandwidth_phases and slew. doc/failures.md, entry "Falling 10 mV steps left to leakage (open)", gives the cause and the other attempts.
