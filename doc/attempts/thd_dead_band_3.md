# Transistor THD at ss, 0 C: attempt 3

As attempt 1 with the pull-down stack at W = 3.2: transistor THD 1.49 %, idd 174.2 nA at tt, follower error 17.9 mV at ff_hot; but stability 36.1 % at ss_cold, step_phases 110.4 %, slew 1.95 / 1.65 V/ms; not kept.

This attempt was a scratch variant of cells/out_driver.spice on the extracted core, run with `make thd` and `signoff sim` of the step, step_phases, slew (ss_cold), idd (tt) and follow (ff_hot) benches; the rows it bears on are thd (the model's figure, which follows the dead band) and the transistor THD of `make thd`. doc/failures.md, entry "Transistor THD above the model's at ss, 0 C (open)", gives the cause and the other attempts.
