# Falling 10 mV steps and steps at mid-supply - 50 mV at ss, 0 C: attempt 1

A fast pull-down beside the decode-gated one: an nfet gated by up, which rises through one pfet once P has crossed, over an nfet gated by NOR(not m, rail_b), which is armed from the start of the rising phase; xmnd1 and xmnd2 kept. With the fast pair at W = 1 and the decode-gated pair at W = 2 the worst of the 48 phased steps is 4.06 kHz (falling, mid-supply - 50 mV), and the steps at mid-supply + 50 mV overshoot up to 68.6 % (up) and 98.5 % (down) over the phases. At W = 1 and 2 beside the decode-gated pair at 3.5 the step bench reads 538 % and 1820 %. Without the decode-gated pair (fast pair at W = 2 and 2.5) the falling slew is 1.02 and 1.61 V/ms, and with it widened to 8 / 5 um the slew bench rings 126 mV p-p at mid-supply + 100 mV. With the pull-up of attempt 2 and the fast pair at W = 2.5 and 3 the output drifted up by leakage, 17 mV in 4 ms, with no down pulse at all: up, loaded by the wide gate, rose only after the enable had fallen. Not kept.

This attempt was a set of scratch variants of cells/out_driver.spice on the extracted core at ss_cold, run with `signoff sim` of the bw_phases, step and slew benches; the row it bears on is follower_bandwidth_phases. doc/failures.md, entry "Falling 10 mV steps left to leakage (open)", gives the cause and the other attempts.
