# Falling 10 mV steps and steps at mid-supply - 50 mV at ss, 0 C: attempt 4

Attempt 2 with a long-pulse pull-down that acts only on large errors: an nfet gated by not p over an nfet gated by an early flag, high until M's stage output passes a trip below the restore's, so that the time it takes to act scales with the stage's own ramp at every level. The flag is a weak inverter on each stage output (both stages carry the same load). At 0.42/4 over 0.84/0.5 its trip is only 4 mV under the restore's (DC, ss, 0 C): with the pair at W = 3 the slew is 3.25 / 2.80 V/ms, but the step bench overshoots 66 % (up, mid-supply + 50 mV). At 0.42/8 over 4/0.5 (44 mV under) it overshoots 65 % and the slew bench rings 141 mV p-p at mid-supply + 100 mV; with the flag buffered every level rings. The flags' gates slow both stages, which raises the up pulses' gain per cycle, and no lvt inverter of a size that the stage output can carry puts its trip far enough under the restore's. Not kept.

This attempt was a set of scratch variants of cells/out_driver.spice (with fp and fm as ports) and cells/digota.spice on the extracted core at ss_cold, run with `signoff sim` of the step, slew and idd benches and DC sweeps of the inverters' trips; the rows it bears on are follower_bandwidth_phases, slew and stability. doc/failures.md, entry "Falling 10 mV steps left to leakage (open)", gives the cause and the other attempts.
