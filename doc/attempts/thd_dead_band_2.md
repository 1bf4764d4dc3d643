# Transistor THD at ss, 0 C: attempt 2

The pull-down in two paths into one 3.5 um switch: a fast gate (0.84 um pfets) on a 1 um nfet and a slow one (0.42/0.6 pfets) on a 2.5 um nfet, so that long pulses still get the whole drive: 17.6 fC at 5 mV, 83.7 fC at 10 mV. Transistor THD 1.42 % (h2 0.86 %, h3 0.91 %), step_phases 93.4 %, idd 172.9 nA at tt, follower error 17.1 mV at ff_hot; but stability 77.9 % at ss_cold, slew 1.97 / 2.11 V/ms; not kept.

This attempt was a scratch variant of cells/out_driver.spice on the extracted core, run with `make thd` and `signoff sim` of the step, step_phases, slew (ss_cold), idd (tt) and follow (ff_hot) benches; the rows it bears on are thd (the model's figure, which follows the dead band) and the transistor THD of `make thd`. doc/failures.md, entry "Transistor THD above the model's at ss, 0 C (open)", gives the cause and the other attempts.
