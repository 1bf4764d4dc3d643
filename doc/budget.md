# Budget figures

The plan's budgets (f_lc, driver current, supply current) were first checked on the first cut,
before any tuning, and then on the circuit as it stands. Every figure here is from the schematic
with estimated wire loads, simulated by `signoff sim` on the bench named.

## First cut

The first cut is the circuit of the first commit that carries cells (falling phase through the
input stages' nfets, rail pfet W/L = 0.42/4, rail nfet 0.42/2, FI pfet 8/1, FI nfet 4/0.5).

| figure | tt (0.5 V, 27 C) | ss_cold (0.45 V, 0 C) | ff_hot (0.55 V, 70 C) | budget | bench |
|---|---|---|---|---|---|
| f_lc | 123 kHz | 4.2 kHz | 1360 kHz | >= 60 kHz ss_cold, <= 3 MHz tt, <= 20 MHz ff_hot | idd (tt, ss_cold), follow (ff_hot) |
| I_drv up, out at vdd/2 | 620 nA | 30 nA | | >= 43 nA ss_cold | pulse, +10 to +100 mV held |
| I_drv down, out at vdd/2 | 760 nA | 69 nA | | >= 43 nA ss_cold | pulse, -10 to -100 mV held |
| I_dd | 127 nA | 8.2 nA | | <= 140 nA tt | idd |

The first-cut I_drv figures are the 99th percentile of the held output's current over the pulse
bench's levels; that run printed no figure of its own, because at +-50 mV the first cut's limit
cycle slowed so far that fewer than four whole cycles fitted in each level.

### The tail-current regime at ss_cold

It does not hold on the nfet side. At ss, 0 C, 0.45 V the follow bench gave a falling (nfet)
phase of 107 us at mid-supply and 276 us at mid-supply - 50 mV, against t_x <= 4.1 us in the
budget, and at mid-supply + 50 mV the limit cycle stopped after six edges with the output at
0.41 V. The rising (pfet) phase was 130 us at mid-supply, because the 0.42/4 rail pfet gives
under 1 nA there. The lvt nfet at a gate drive of vdd/2 carries about 30 pA per um of width, and
each um adds about 0.6 fF to the node it discharges, so the FI nfet's own capacitance sets t_x
whatever its width: about 4 to 5 us over a 0.225 V swing at mid-supply, some 20 us at mid-supply
- 50 mV, and g_ph far above 1 at the driver current the slew rate needs.

The design was changed, not a limit: the falling phase now resets both stage outputs at full gate
drive, and the signal is carried by the rising phase alone, whose lvt pfets are strong enough to
leave the rail pfet as the tail (see the datasheet).

## Circuit as it stands

| figure | tt | ss_cold | ff_hot | budget | bench |
|---|---|---|---|---|---|
| f_lc | 1251 kHz | 57.5 kHz | 5683 kHz | >= 60 kHz ss_cold, <= 3 MHz tt, <= 20 MHz ff_hot | follow |
| I_drv up, out at vdd/2 | 396 nA | 26 nA | | >= 43 nA ss_cold | pulse |
| I_drv down, out at vdd/2 | 280 nA | 25 nA | | >= 43 nA ss_cold | pulse |
| t_x (phase start to the crossings) | 0.30 us | 7.2 us | | <= 4.1 us ss_cold | pulse |
| I_dd | 148 nA | 5.5 nA | 1114 nA | <= 140 nA tt | idd (tt), follow (ss_cold, ff_hot) |
| follower bandwidth | 54 kHz | 9.0 kHz | 122 kHz | >= 8 kHz ss_cold | step |

These figures are printed by the benches named, in the whole sign-off run that README's table
comes from (`make test`, build/signoff/digota/spec/BENCH/CORNER/post.log). f_lc at
ss_cold is just under the 60 kHz target, t_x is longer than budgeted and the driver currents are
smaller, but the loop gain per cycle, I_drv t_x / (n U_T C_L), is what the budget aims at: the
bandwidth at ss_cold is 9 kHz against a target of 8 kHz. The driver currents are below the slew
budget's 43 nA, so the slew rows are missed (signoff/pending); they were cut to hold the
overshoot at mid-supply + 50 mV at ss_cold (4.0 % now, 21.4 % with the pull-down 20 % wider).

## CI time

With the drawn core, the model and the digital view, .ci/run on a clean clone with an empty HOME took 19 min 56 s on 8 cores
(clean clone of 6f6f423; the pulse_gain bench adds about 8 minutes at its two corners), against an aim of 30 minutes.
The 40-sample offset and start-up rows and the 20-sample step and slew rows are the largest part.

## Drawn core

Supply current of the extracted core, follower held at mid-supply, from the follow bench's
idd_na (`signoff sim` runs on the extracted netlist, and the idd row of the whole run at tt):

| corner | f_lc | I_dd |
|---|---|---|
| tt (0.5 V, 27 C) | 961 kHz | 172 nA (row supply_current, whole run) |
| ss_cold (0.45 V, 0 C) | 49 kHz | 7.1 nA |
| ff_hot (0.55 V, 70 C) | 4.86 MHz | 1194 nA |

Driver currents with the gates held and out at vdd/2 (benches/drv.sp, schematic): 32 nA up
and 58 nA down at ss, 0 C; 684 nA up and 637 nA down at tt.

## Second revision: open-loop study

The study compares three ways to a flat gain per cycle G and a wider linear range, each from the
flat-G attempt of doc/failures.md (input pfets 8 x 3/0.5, tail 2/4, output stacks built alike),
the baseline below. `make study CORNER=...` runs it (benches/study.py, benches/study.toml): out is
held at the input level, the difference steps from 1 to 200 mV both ways, and the table gives the
charge per cycle, G (charge per mV over 10 pF, at 1 mV against zero), vdd - vsp and vsp - V_sw at
the crossing, V_sw being the stage output at the moment its restore output moves. The runs were
made on copies of the project under build/ (scratch), on the core drawn by the existing script
(extracted) except candidate (a), whose split rails that script cannot draw: it ran on the
schematic with 310 fF of estimated wire loads, against 235 fF extracted for the baseline.

G up / down at mid-supply, +50 mV and -50 mV (band 0.55 to 1.1):

| circuit | ss, 0 C, 0.45 V | tt | ff, 70 C, 0.45 V |
|---|---|---|---|
| baseline, extracted | 0.97/1.55, 1.26/1.96, 0.90/1.25 | 0.61/0.58, 0.83/0.79, 0.42/0.39 | 0.05/0.05, 0.10/0.10, 0.02/0.02 |
| (a) degenerated pair, stacks 1.2x, schematic | 1.06/1.25, 1.11/1.37, 1.11/1.26 | 0.67/0.64, 0.73/0.71, 0.60/0.58 | 0.13/0.13, 0.19/0.18, 0.06/0.06 |
| (b) time-ratio boost, extracted | 0.67/0.88, 0.89/1.12, 0.56/0.74 | 0.28/0.32, 0.38/0.45, 0.20/0.22 | 0.03/0.03, 0.05/0.05, 0.01/0.01 |
| (c) faster restore, tracking drivers, extracted | 0.75/0.51, 1.01/0.53, 0.65/0.49 | 0.56/0.52, 0.74/0.63, 0.42/0.40 | 0.07/0.07, 0.11/0.11, 0.03/0.03 |

At ss, 0 C, mid-supply, zero difference, and the charge per cycle at 100 and 200 mV up / down:

| circuit | vdd - vsp | vsp - V_sw | cycle | 100 mV | 200 mV |
|---|---|---|---|---|---|
| baseline | 47 mV | 67 mV | 18.4 us | 418 / -531 fC | no whole cycle |
| (a) | 76 mV | 88 mV | 37.3 us | 688 / -979 fC | 1259 / -1793 fC |
| (b) | 45 mV | 68 mV | | 377 / -296 fC | 904 fC / no whole cycle |
| (c) | 51 mV | 99 mV | | 160 / -248 fC | no whole cycle |

The closed loop at ss, 0 C (step, step_phases, slew), tt (idd) and ff, 70 C, 0.45 V (follow),
beside the present circuit's whole run:

| circuit | bandwidth | overshoot | over eight phases | slew rise / fall | I_dd at tt | follower at ff, 70 C, 0.45 V |
|---|---|---|---|---|---|---|
| present circuit, extracted | 7.86 kHz | 15.0 % | 111 % | 2.24 / 2.18 V/ms | 172 nA | 56.9 mV |
| (a), stacks 1.2x, schematic | 8.84 kHz | 6.9 % | 13.4 % | 1.77 / 1.43 V/ms | 162 nA | 12.3 mV |
| (b), extracted | 16.5 kHz | 18.9 % | 19.2 % | 2.12 / 0.92 V/ms | 313 nA | 67.8 mV |
| (c), extracted | 3.74 kHz | 2.8 % | 4.5 % | 0.79 / 0.70 V/ms | 268 nA | 2.97 mV |

The choice is (a), the degenerated pair: its G is flat over the level at ss, 0 C (1.06 to 1.11 up
over +-50 mV; with the stacks at 1.0x it was 0.96 to 1.00, inside the band) and inside the band
at tt, the charge per mV at 200 mV is 86 % of that at 1 mV (baseline 58 %), and it holds
stability over the phases, the bandwidth, the supply current and the follower at ff, 70 C,
0.45 V. Its G at ss, 0 C is 1.6 to 2.1 times that at tt, so no driver scale puts both corners
inside the band. The
boost of (b) hardly joins in this layout, because its timer nodes carry as much wiring as a stage
output, and (c) gives up bandwidth and slew. (a) is not on main: it misses the slew rows, which
the present circuit meets, and every candidate misses the band at ff, 70 C, 0.45 V, where the
restore moves only once both stage outputs have reached the floating rail. Its cells are kept in
doc/attempts/second_revision_degenerated_pair.md, and doc/failures.md gives the causes.

### Closed on the drawn core

The rows above for (a) were taken with the join's n-well floating (its cell had no vdd port).
The layout script now draws a pair with two sources, and (a) was closed on the extraction (315 fF
of wiring), then changed one step at a time; scratch runs on copies under build/, step and slew
benches at ss_cold, idd bench at tt (doc/failures.md, "Second revision, degenerated pair closed
on the drawn core"):

| cut, drawn core | bandwidth | overshoot | slew rise / fall | I_dd at tt |
|---|---|---|---|---|
| (a), join well on vdd | 2.68 kHz | 5.2 % | 1.69 / 1.20 V/ms | 161.3 nA |
| + reset pull-up of the restore's threshold node | 2.92 kHz | 31.9 % | 1.76 / 2.07 V/ms | |
| + rails equalized in the reset | 4.31 kHz | 17.0 % | 1.57 / 2.04 V/ms | |
| + half tails 0.75/4, stacks 1.25x | 4.31 kHz | 17.5 % | 2.14 / 1.85 V/ms | |
| + half tails 1/4, stacks 1.5x | 5.17 kHz | 14.1 % | 2.38 / 2.11 V/ms | 274.7 nA |
| + half tails 1.25/4, stacks 1.75x | 5.46 kHz | 53.0 % | 2.59 / 2.25 V/ms | |
| + half tails 1.5/4, stacks 2.0x | 8.52 kHz | 77.4 % | 2.74 / 2.54 V/ms | |
| tails 1/4, stacks 1.5x, schematic with 80 fF of wiring | 4.64 kHz | 4.1 % | 2.33 / 2.04 V/ms | 253 nA (follower bench) |
| tails 0.6/4, pull-up 2.25x, pull-down 1.8x, restore output stage 0.5x, schematic with 80 fF | 6.88 kHz | 4.7 % | 2.99 / 2.91 V/ms | 195 nA (follower bench) |
| the same, stacks 0.8x, on a hand-drawn core (145.9 fF), drawn | 15.0 kHz | 12.4 % | 2.90 / 2.05 V/ms | 188.3 nA |

The cut with half tails 1/4 and stacks 1.5x meets bandwidth, stability and slew at ss_cold but
draws 274.7 nA at tt: restore pair 99.9 (budget 40), look-up and rail_b 58.8 (30), tail and pair
60.7 (60), gates 44.8 (20), pulses 10.5 nA (20). It is kept as doc/attempts/second_revision_2.md.
The last row (the third cut, doc/attempts/second_revision_3.md) holds every closed-loop row above
at ss_cold and 195 nA at tt with the wiring of a hand-drawn core, but its G is not flat: 0.44 to
1.14 up and down over mid-supply +-50 mV at ss_cold and 0.32 to 0.57 at tt (study at 1 mV).
On a first hand-drawn core (doc/attempts/second_revision_4.md: 1724 um2, 145.9 fF of wiring, every
P / M mate within 3.4 %) it holds bandwidth, stability at the four corners and slew at ss_cold in
188.3 nA at tt (restore 58.6, look-up and rail_b 44.4, tail 47.0, gates 29.9, pulses 8.3 nA),
with step_phases at 21.0 % and a settled error of 6.7 to 16.1 mV still open.

The idd bench now splits the supply current by block in one transient (benches/idd_split.py).
The present circuit at tt, extracted (idd bench of the whole run of c1884ca): 172.0 nA in all,
restore pair 78.4, look-up and rail_b 42.4, tail and pair 30.8, output stacks' gates 18.5,
pulses 2.1 nA, bodies and the rest 0.01 nA, against the revision's budgets of 40, 30, 60, 20 and
20 nA and 170 nA in all.
