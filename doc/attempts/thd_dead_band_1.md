# Transistor THD at ss, 0 C: attempt 1

Down gate pfets 0.84/0.5 in place of 0.42/0.5 (the NOR of p and rail_b that lifts the pull-down's gate): half the stack current 0.5 us after p falls (1.1 us before), 41.4 fC down at 5 mV. Transistor THD 1.52 % (h2 0.88 %, h3 1.00 %), idd 174.9 nA at tt, follower error 17.7 mV at ff_hot; but stability 119 % at ss_cold (the down-step from mid-supply + 60 mV), step_phases 134.6 %, slew 1.96 / 2.25 V/ms; not kept.

This attempt was a scratch variant of cells/out_driver.spice on the extracted core, run with `make thd` and `signoff sim` of the step, step_phases, slew (ss_cold), idd (tt) and follow (ff_hot) benches; the rows it bears on are thd (the model's figure, which follows the dead band) and the transistor THD of `make thd`. doc/failures.md, entry "Transistor THD above the model's at ss, 0 C (open)", gives the cause and the other attempts.
