# DIGOTA datasheet

The DIGOTA is a nanowatt digital-based OTA for SKY130 (sky130A, nfet_01v8_lvt and
pfet_01v8_lvt only). Used as a unity follower it buffers slow vibration and strain signals into
10 pF from a 0.45 to 0.55 V supply, 0 to 70 C. It has no bias, reference or resistor inside: it
self-oscillates, and the difference in timing between two floating-inverter stages, held on
shared floating rails, is turned into charge on the output.

## Ports

| port | direction | description |
|---|---|---|
| inp | input | non-inverting input (gate of the P stage's input pfet) |
| inm | input | inverting input; tie to out for a follower |
| out | output | tristate push-pull output, loaded by up to 10 pF |
| vdd | supply | 0.45 to 0.55 V; also the n-wells |
| vss | ground | also the substrate |

## Operation

Each limit cycle has two phases, set by the C-element output rail_b.

1. **Rising phase (rail_b low).** The long rail pfet drives the shared rail vsp and is the tail
   of the pair that the two input pfets form. The stage whose input is lower takes more of the
   tail current and its output (fp or fm) crosses vdd/2 first. While exactly one stage is above
   vdd/2, the output driver pulls out towards the other input: down when the P stage leads, up
   when the M stage leads. The phase ends once both restore outputs have fallen, that is as soon
   as the lagging stage crosses the restore trip.
2. **Reset phase (rail_b high).** A reset nfet on each stage output, gated by rail_b, returns both
   outputs to vss at full gate drive, and the rail nfet drives vsn to vss. The output driver is
   disabled. The phase ends once both restore outputs have risen again. The reset decays the
   stage outputs with a time constant far shorter than the look-up's delay, so the next rising
   phase starts from clean rails.

The pulse width in the rising phase is proportional to the input difference, so the follower is a
sampled first-order loop. Its gain per cycle is I_drv t_x / (n U_T C_L), t_x being the time
from the phase start to the crossings.

| block | file | function |
|---|---|---|
| fi_stage (x2) | cells/fi_stage.spice | input pfet on vsp, nfet on vsn, reset nfet |
| restore_inv (x2) | cells/restore_inv.spice | vdd/2 crossing detector, three inversions |
| cm_lut | cells/cm_lut.spice | C-element on the restore outputs: rail_b rises when both stages have crossed, falls when both are back |
| rail_driver | cells/rail_driver.spice | rail pfet (tail of the rising phase) and rail nfet |
| out_driver | cells/out_driver.spice | two-device push-pull stacks; the phase enable sits in the gates that decode p |
| digota | cells/digota.spice | the whole OTA |

## Changes from the published design

The published design is the 180 nm, 0.4 V floating-inverter DIGOTA of *Design and Optimization
of a Digital-Based Operational Transconductance Amplifier* (Politecnico di Torino, 2023),
chapter 4. The changes and their reasons are listed below.

| change | reason |
|---|---|
| Each rising phase is followed by a reset at full drive before the next one starts; the published circuit released the rails as soon as the stages differed. | A lead carried into the next phase made the input pair an integrator (design review R1). |
| The rising phase ends at the lagging stage's restore crossing (C-element on the restore outputs), not when both stages reach a rail; the rail_sense stages of the first circuit are gone. | The creep from the restore trip to 0.72 vdd at a Vsg of vdd - vin cost most of each cycle while slewing: 1.45 and 1.05 V/ms at ss, 0 C (design review V1). |
| The rail devices are long and weak, and act as the tail current of the input pair rather than as switches. | The ramp rate then follows the tail, not the input's common mode (design review R2). |
| The falling phase is a reset at full gate drive and carries no signal; only the rising phase modulates the output. | In SKY130 at 0.45 V and 0 C the lvt nfet at a gate drive of vdd/2 is some 100 times weaker than the lvt pfet, and its own capacitance fixes its ramp time: the first cut's falling phase took 107 us at mid-supply and stopped the limit cycle at mid-supply + 50 mV (doc/budget.md). |
| The output stacks are enabled only in the rising phase. | Reset-phase crossings differ by mismatch alone and would add an input-independent charge. |
| Each output stack has two devices: the M-side restore output gates one directly, and a NAND or NOR of p with the phase gates the current-setting device. | With three devices in series, the stacked pfets were starved at 0.45 V (6 to 12 nA at ss, 0 C); the decode gate sits on P's path only, which the first circuit's inverter did too (design review R3, V4). |
| The pull-up's gated switch is L = 0.5 rather than L = 0.35. | The idle stack leaks 12 nA/um into out at ff, 70 C against 65 nA/um (design review V8). |
| The input pfets are four 3/0.5 fingers a side, written as drawn. | L = 0.5 keeps the stage outputs below the floating rail at the restore trip at ff, 70 C with the drawn wiring; fingers drawn and simulated alike keep the same model bin. |
| Every gate is drawn with lvt devices, pfets at L >= 0.35 um. | The specification's device set for SKY130. |

## Operating range

The tail-current regime needs room for both the input pfet and the rail pfet between the input
and vdd, and the stage outputs must be able to rise above the restore trip while both stages
conduct. At 0.45 V that window is narrow. At ss, 0 C the rail pfet leaves its tail regime for
inputs near mid-supply + 50 mV, where 10 mV steps overshoot by 15 % on nominal devices at the
stability row's step phase, by up to 111 % at other phases of the 20 to 30 us cycle
(stability_phases, extracted core), and by more than 20 % in most mismatch samples (open,
doc/failures.md). The slew of 2 V/ms at ss, 0 C rests on the down pulses starting about 1 us
late, which lowers the gain for small errors only (design review V9). At ff, 70 C, 0.45 V the stage
outputs reach the rail before the restore trip for inputs below mid-supply, and the output sits
up to 57 mV high (open). The process skew sf holds at 70 C, 0.45 V but rings at 0 C, and fs
does not hold (doc/corners.md). The README's table and signoff/pending give the
figures and the open items.

## Figures

The README's table of results is the datasheet's table; it comes from the sign-off run named
there and marks each figure schematic or extracted. Every bench that simulates the whole OTA
runs the netlist extracted from the drawn core; the lut bench runs the look-up's schematic.

## Model

model/digota_model.py is the switching law in discrete time. Per limit cycle the rail pfet feeds
the shared rail, whose level carries from phase to phase, and the two stages ramp from the reset
level with currents from DC tables of fi_stage against input, rail and output. Each stage crosses
the restore trip, and the difference of the crossings is a pulse whose charge Q(dt) goes to the
10 pF load, up and down each on its own measured charge curve, which holds the down pulses' late
start. The rising phase ends a measured look-up delay after the later crossing, and the reset
pulls both outputs down until the next phase starts. The idle driver's leakage is added between
pulses. Every parameter comes from block benches of the cells at the corner (model/blocks.py,
decks in model/decks/), with the wiring capacitance of the drawn core read from its extracted
netlist.

`signoff sim signoff/digota.toml model --corner C` runs the blocks, the model, and the
transistor follower's 10 mV step on the extracted core for comparison, in under 4 minutes a
corner. Figures from the model bench at tt and ss_cold (model unless named transistors):

| figure | tt | ss_cold |
|---|---|---|
| THD, 100 mVpp at 100 Hz, % | 0.128 | 1.47 |
| open-loop DC gain, dB | 64.3 | 71.5 |
| bandwidth, 10 mV step, kHz | 71.7 | 7.10 |
| bandwidth, transistors, kHz | 71.7T | 7.86 |
| bandwidth error, % | 13.1 | 9.6 |
| slew rise / fall, V/ms | 30.8 / 21.5 | 2.39 / 3.27 |
| pulse width per mV at mid-supply, ns | 6.56 | 160 |
| limit cycle, kHz | 1266 | 64.6 |
| input-referred noise, 1 Hz to 5 kHz, uV rms | 30.1 | 133 |

At tt the model's limit cycle runs at 1.27 MHz against about 0.86 MHz on the transistors (the
step deck's probe), and its bandwidth agrees within 13 %. The model's falling slew at ss_cold,
3.27 V/ms, is above the transistors' 2.18 V/ms (slew bench). Neither difference is explained yet.

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. .noise of the input pair at its rising-phase operating point, averaged over
the crossing time and sampled once a cycle with its aliases folded into the band, gives the pair's
part; .noise of restore_inv's threshold stage at its trip, integrated up to the bandwidth of a
crossing, gives a timing error of each crossing. Both are carried into the model's THD run as a
seeded random timing error each cycle (54 ns rms at ss_cold).

`make thd` runs the transistor follower with the same sine at ss_cold (benches/thd.sp) beside
the model: 2.28 % on the extracted core against the model's 1.47 %. The transistors miss the
specification's 2 %; doc/failures.md holds the open item.

## Plots

The plots are drawn by `make plots` (doc/plots.py). The ones below come from the whole run of the
first circuit, on its schematic. They have not been redrawn for the present circuit and its drawn
core.

| plot | content |
|---|---|
| doc/step_tt.png | 10 mV steps at mid-supply and mid-supply +-50 mV, tt |
| doc/step_ss_cold.png | the same steps at ss, 0 C, 0.45 V |
| doc/step_ss_cold_zoom.png | the case that sets the pull-down size: the down-step at mid-supply + 50 mV, ss, 0 C (0.4 % overshoot; 21 % with the pull-down 20 % wider) |
| doc/slew_ss_cold.png | 200 mV steps up and down at ss, 0 C, 0.45 V |

## Layout

layout/digota_layout.py draws the core from cells/*.spice (`make layout`), so a change of size
or connection in a cell reaches the GDS; doc/layout.png shows it. The nfets sit in the lower row
over a substrate tap to vss, the pfets in the upper row in one n-well over a tap to vdd. Each
terminal goes up on met1 to a met2 track of its net in the channel above its row; a net used in
both rows joins its tracks with a met3 column. The input pfets form one common-centroid island
of two-finger units (D A B B A D, 4 um fingers) with a dummy at each end tied to vsp; the P-side
and M-side copies of fi_stage, restore_inv and rail_sense are mirrored about the pair's axis,
their nets on neighbouring track levels; the output driver is at the left edge, the look-up and
rail driver at the right. The core is 55.1 um by 26.2 um (1441 um2) and passes KLayout's and Magic's DRC and LVS
(signoff/digota_core.toml). As a follower, extracted, it holds its input within 6.6 mV at tt,
1.3 mV at ss_cold and 21.9 mV at ff_hot (whole run of `make test`, README's table).
