# Rising slew at some phases at ss, 0 C: attempt 3

A shorter cycle in place of more charge: at ss, 0 C the reset phase takes 4.3 to 4.5 us of a 18 to 23 us cycle, and a transient of the extracted core showed the restore's sharpening nfet (0.42/0.5) pulling n2 down some 1.1 us after n1 rose. With that nfet at 0.84 and 1.26 um the reset phase stays 4.4 to 4.5 us, because n2 follows n1's slow rise through the threshold stage's long pfet, and the worst rising slope is 1.91 and 1.90 V/ms (falling 1.18 and 1.17 V/ms, as on main). The step bench overshoots 112 and 113 % at ss_cold (15.0 % on main): the change moves the phase at which its step arrives. Not kept.

This attempt was a set of scratch variants of cells/restore_inv.spice on the extracted core at ss_cold, run with `signoff sim` of the slew_phases, step_phases and step benches and one ngspice transient of the extracted netlist with the restore's internal nodes saved; the rows it bears on are slew_rise_phases, stability and stability_phases. doc/failures.md, entry "Slew read over eight phases at ss, 0 C (open)", gives the cause and the other attempts.
