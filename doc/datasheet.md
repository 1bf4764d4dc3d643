# DIGOTA: nanowatt digital-based OTA for SKY130

The DIGOTA is an operational transconductance amplifier of some 170 nA for SKY130 (sky130A,
nfet_01v8_lvt and pfet_01v8_lvt only), made of logic-like transistor stages. Used as a unity
follower it buffers slow vibration and strain signals into 10 pF from a 0.45 to 0.55 V supply,
0 to 70 C: the always-on front end of a harvester-powered condition-monitoring node, ahead of a
sampling ADC or a wake-up comparator. It has no bias, reference or resistor inside: it
self-oscillates, and the difference in timing between two floating-inverter stages on shared
floating rails is turned into charge on the output.

Every figure here names its source (extracted: the netlist extracted from the drawn core;
schematic; model) and its run. Unless said otherwise the run is the whole sign-off, `make test`,
on a clean clone of 4acb7ff with an empty HOME (the run README's table comes from).

## Key figures (extracted, whole run, unless marked)

| figure | value | condition |
|---|---|---|
| unity-follower bandwidth | 7.86 kHz on the rising step at mid-supply; falling steps and steps at mid-supply - 50 mV fail, 0.376 kHz at worst (bw_phases) | ss, 0 C, 0.45 V, 10 mV steps |
| slew rate, rising / falling | 2.24 / 2.18 V/ms at the slew bench's phase; the rising edge fails at four of eight phases, 1.92 V/ms at worst, and the falling edge at two, 1.19 V/ms (slew_phases) | ss, 0 C, 0.45 V, 200 mV step |
| supply current | 172 nA | tt, 27 C, 0.5 V, input at mid-supply |
| offset, sigma over 40 samples | 6.02 mV | tt (untrimmed) |
| follower error, worst level | 5.2 / 1.3 / 21.9 / 4.0 mV | tt / ss_cold / ff_hot / sf, 70 C, 0.45 V |
| supply step 0.45 to 0.55 V, output move | 0.41 mV | tt, input fixed at 0.25 V |
| start-up yield | 40 of 40 | ss, 0 C, 0.45 V, mismatch samples |
| limit cycle | 961 kHz / 4.9 MHz | tt / ff_hot |
| THD, 100 mVpp at 100 Hz | 2.25 % (model), 2.29 % (extracted, `make thd` on the circuit of 6f6f423, unchanged since) | ss, 0 C, 0.45 V |
| input-referred noise, 1 Hz to 5 kHz | 31 / 120 uV rms (model estimate) | tt / ss, 0 C |
| core area | 1441 um2 (55.1 x 26.2 um) | `make layout` |

## Pins

| pin | direction | range | description |
|---|---|---|---|
| inp | input | vss to vdd; rated mid-supply +-50 mV (see Input range) | non-inverting input: the gates of the P stage's input pfets, 12 um x 0.5 um |
| inm | input | as inp | inverting input; tie to out for a follower |
| out | output | 10 to 50 pF load (see Load range) | tristate push-pull output, driven only in the rising phase |
| vdd | supply | 0.45 to 0.55 V | also the n-wells |
| vss | ground | 0 V | also the substrate |

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd | 0.45 V | 0.5 V | 0.55 V |
| temperature | 0 C | 27 C | 70 C |
| load capacitance | 10 pF | 10 pF | 50 pF (see Load range) |
| process | ss, tt, ff; sf at 70 C | | fs and sf at 0 C do not hold (Limits of use) |

## Figures

The table is written by `python3 doc/datasheet_table.py` from the whole run's
build/signoff/digota/spec/values.csv: every row of the specification and of the project, its
least, typical (tt) and largest value over the corners it runs at (for mismatch rows: over the
samples, typical = mean). Source "extracted" is the drawn core's extracted netlist; the lut
bench runs the look-up's schematic.

<!-- figures begin -->
| row | condition | min | typ | max | unit | limit | source | status |
|---|---|---|---|---|---|---|---|---|
| follower_bandwidth | unity follower into 10 pF: 0.35 over the 10-90% rise (of the settled levels) of a 10 mV step at mid-supply (ss_cold) | 7.86 |  | 7.86 | kHz | >= 5 | extracted | met |
| slew_rise | unity follower into 10 pF, 20-80% slope of the raw output on the rising edge of a 200 mV step centred on mid-supply (ss_cold) | 2.24 |  | 2.24 | V/ms | >= 2 | extracted | met |
| slew_fall | unity follower into 10 pF, 20-80% slope of the raw output on the falling edge of a 200 mV step centred on mid-supply (ss_cold) | 2.18 |  | 2.18 | V/ms | >= 2 | extracted | met |
| supply_current | mean supply current over whole limit cycles, follower settled at mid-supply, 10 pF (tt) | 172 | 172 | 172 | nA | <= 200 | extracted | met |
| startup_yield | share of mismatch samples whose limit cycle starts from a supply ramp and whose follower then holds a mid-supply input within 25 mV (38 of 40) (ss_cold, mean of 40 samples) | 1 |  | 1 |  | >= 0.95 | extracted | met |
| offset_sigma | standard deviation of the untrimmed follower offset at mid-supply (tt, sigma of 40 samples) | 6.02 | 6.02 | 6.02 | mV | <= 8 | extracted | met |
| supply_rejection | move of the settled follower output for a supply step from 0.45 to 0.55 V, input fixed at 0.25 V (30 dB) (tt) | 0.405 | 0.405 | 0.405 | mV | <= 3.2 | extracted | met |
| thd | follower THD at 100 mVpp, 100 Hz around mid-supply, 10 pF (ss_cold) | 2.25 |  | 2.25 | % | <= 2 | model | missed |
| low_supply_follower | the follower works at 0.4 V: worst settled error over its three input levels (tt vdd=0.4) | 19.3 | 19.3 | 19.3 | mV | <= 25 (stretch) | extracted | met |
| open_loop_gain | open-loop DC gain (tt) | 61.7 | 61.7 | 61.7 | dB | >= 40 (stretch) | model | met |
| follows_typical | unity follower into 10 pF after a supply ramp: worst \|mean(out) - in\| over whole limit cycles at mid-supply and mid-supply +-50 mV (tt) | 5.16 | 5.16 | 5.16 | mV | <= 25 | extracted | met |
| follows | the same follower at every corner (tt, ss_cold, ff_hot, sf_hot) | 1.28 | 5.16 | 21.9 | mV | <= 25 | extracted | met |
| stability | worst overshoot of 10 mV follower steps, up and down, at mid-supply and mid-supply +-50 mV, read on the raw output (tt, ss_cold, ff_hot, sf_hot) | 2.42 | 7.08 | 15 | % | <= 20 | extracted | met |
| startup | from a supply ramp the limit cycle starts and keeps running, and the follower holds mid-supply within 25 mV (tt, ss_cold, ff_hot, sf_hot) | 1 | 1 | 1 |  | >= 1 | extracted | met |
| lut_logic | the transistor-level look-up logic, driven through every input state and transition with real edges and loaded by its drivers: wrong outputs (tt, ss_cold, ff_hot, sf_hot) | 0 | 0 | 0 |  | <= 0 | schematic | met |
| model_agreement | \|model follower bandwidth - transistor follower bandwidth\| / transistor bandwidth (tt) | 18 | 18 | 18 | % | <= 25 | model | met |
| lut_view_bench | wrong outputs of the SystemVerilog look-up logic against its self-checking bench, every input state and transition (tt) | 0 | 0 | 0 |  | <= 0 | digital view | met |
| lut_view_reset | outputs still unknown once the look-up logic's inputs have agreed from an unknown power-up state (its reset) (tt) | 0 | 0 | 0 |  | <= 0 | digital view | met |
| lut_flow_slack | worst setup and hold slack of the look-up logic's view through the kit's stock OpenROAD flow, slow and fast corners, 5% derate (tt) | 0 | 0 | 0 | ns | >= 0 | digital view, routed | met |
| lut_flow_violations | routing DRC violations of the look-up logic's view after the kit's stock OpenROAD flow (tt) | 0 | 0 | 0 |  | <= 0 | digital view, routed | met |
| lut_flow_function | wrong outputs of the routed look-up logic against the view's self-checking bench, every input state and transition (tt) | 0 | 0 | 0 |  | <= 0 | digital view, routed | met |
| lut_flow_reset | outputs of the routed look-up logic still unknown once its inputs have agreed from an unknown power-up state (tt) | 0 | 0 | 0 |  | <= 0 | digital view, routed | met |
| model_slew_fall | 20-80 % slope of the model follower's falling 200 mV step centred on mid-supply, 10 pF | | | | V/ms | >= 2 | | no figure in the run |
| model_slew_fall_typical | 20-80 % slope of the model follower's falling 200 mV step centred on mid-supply, 10 pF (tt) | 17.6 | 17.6 | 17.6 | V/ms | >= 2 | model | met |
| follow_ripple | raw peak-to-peak output over the last 10 limit cycles of each follower level (tt, ss_cold, ff_hot, sf_hot) | 0.153 | 0.576 | 0.952 | mV | <= 5 | extracted | met |
| follows_hot_low_supply | the follower at ff, 70 C, 0.45 V: worst settled error over its three input levels (ff_hot vdd=0.45) | 56.9 |  | 56.9 | mV | <= 25 | extracted | missed |
| startup_hot_low_supply | start-up from a supply ramp at ff, 70 C, 0.45 V, nominal devices (ff_hot vdd=0.45) | 0 |  | 0 |  | >= 1 | extracted | missed |
| pulse_growth | open loop, 2 mV held at mid-supply: pulse width in the 20th phase over that in the 2nd | | | |  | <= 1.1 | | no figure in the run |
| pulse_charge | open loop, out held at mid-supply: shortest pulse, as a share of t_x, from which every pulse delivers within 10 % of I_drv dt, up and down | | | | % | <= 3 | | no figure in the run |
| pulse_match | open loop, out held at mid-supply: \|Q_up - Q_down\| over their mean at +-5 mV | | | | % | <= 10 | | no figure in the run |
| startup_hot_low_supply_yield | start-up from a supply ramp over 40 mismatch samples at ff, 70 C, 0.45 V (ff_hot vdd=0.45, mean of 40 samples) | 0.2 |  | 0.2 |  | >= 0.95 | extracted | missed |
| follower_bandwidth_mismatch | follower_bandwidth over 20 mismatch samples at ss, 0 C, 0.45 V, every sample (ss_cold, 20 samples; typ = mean) | 0.665 | 23.8 | 165 | kHz | >= 5 | extracted | missed |
| stability_mismatch | stability over 20 mismatch samples at ss, 0 C, 0.45 V, every sample (ss_cold, 20 samples; typ = mean) | 10.5 | 75.5 | 133 | % | <= 20 | extracted | missed |
| slew_rise_mismatch | slew_rise over 20 mismatch samples at ss, 0 C, 0.45 V, every sample | | | | V/ms | >= 2 | | no figure in the run |
| slew_fall_mismatch | slew_fall over 20 mismatch samples at ss, 0 C, 0.45 V, every sample | | | | V/ms | >= 2 | | no figure in the run |
| stability_phases | stability's 10 mV steps at mid-supply + 50 mV, four up and four down, each 0.3 of a limit cycle later than the one before (tt, ss_cold, ff_hot, sf_hot) | 0.782 | 1.45 | 111 | % | <= 20 | extracted | missed |
| follower_bandwidth_phases | worst follower bandwidth (0.35 over the 10-90 % time between settled levels) of 10 mV steps up and down at mid-supply and mid-supply +-50 mV, each at eight phases an eighth of a cycle apart from rail_b's rising edge, 10 pF (ss_cold) | 0.376 |  | 0.376 | kHz | >= 5 | extracted | missed |
| slew_rise_phases | worst 20-80 % slope of the rising 200 mV steps from mid-supply - 100 mV to + 100 mV, eight phases an eighth of a cycle apart from rail_b's rising edge, 10 pF (ss_cold) | 1.92 |  | 1.92 | V/ms | >= 2 | extracted | missed |
| slew_fall_phases | worst 20-80 % slope of the falling 200 mV steps from mid-supply + 100 mV to - 100 mV, eight phases an eighth of a cycle apart from rail_b's rising edge, 10 pF (ss_cold) | 1.19 |  | 1.19 | V/ms | >= 2 | extracted | missed |
| model_pulse_gain | worst \|model - transistors\| / transistors of the open-loop pulse width per mV at mid-supply and +-50 mV, out held (tt, ss_cold) | 15 | 18.3 | 18.3 | % | <= 25 | model against extracted | met |
| model_pulse_gain_rail2 | model_pulse_gain with a sky130_fd_pr__cap_mim_m3_1 of the model's own C_rail from vsp to vss in a copy of the extracted netlist (tt, ss_cold) | 9.05 | 9.05 | 14.5 | % | <= 25 | model against extracted | met |
| model_rail_shift | worst over the three levels of \|model shift - transistor shift\|, each shift the change of the pulse width per mV, in %, when the kit capacitor doubles the rail (tt, ss_cold) | 0.682 | 9.89 | 9.89 | pp | <= 10 | model against extracted | met |
| model_grid_gain | \|gain with every other width of Q(dt) / gain with all 20 - 1\|, model open-loop DC gain at balance (tt, ss_cold) | 2.63 | 3.93 | 3.93 | % | <= 10 | model | met |
| model_grid_thd | \|THD with every other width of Q(dt) / THD with all 20 - 1\|, the thd row's 100 mVpp, 100 Hz sine (tt, ss_cold) | 4.13 | 4.13 | 4.98 | % | <= 10 | model | met |
<!-- figures end -->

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
| Each output stack has two devices: the M-side restore output gates one directly, and a NAND or NOR of p with the phase gates the current-setting device. | With three devices in series, the stacked pfets were starved at 0.45 V (6 to 12 nA at ss, 0 C). The decode gate sits on P's path only, so down pulses start about 1 us late at ss, 0 C; that dead band is what holds the loop there while the slew reaches 2 V/ms at the slew bench's phase (design review R3, V4, V9). |
| The pull-up's gated switch is L = 0.5 rather than L = 0.35. | The idle stack leaks 12 nA/um into out at ff, 70 C against 65 nA/um (design review V8). |
| The input pfets are four 3/0.5 fingers a side, written as drawn. | L = 0.5 keeps the stage outputs below the floating rail at the restore trip at ff, 70 C with the drawn wiring; fingers drawn and simulated alike keep the same model bin. |
| Every gate is drawn with lvt devices, pfets at L >= 0.35 um. | The specification's device set for SKY130. |

## Limits of use

The tail-current regime needs room for both the input pfet and the rail pfet between the input
and vdd, and the stage outputs must be able to rise above the restore trip while both stages
conduct. At 0.45 V that window is narrow. At ss, 0 C the rail pfet leaves its tail regime for
inputs near mid-supply + 50 mV, where 10 mV steps overshoot by 15 % on nominal devices at the
stability row's step phase, by up to 111 % at other phases of the 20 to 30 us cycle
(stability_phases, extracted core), and by more than 20 % in most mismatch samples (open,
doc/failures.md). At ss, 0 C the down pulses start about 1.3 us late, and the slew rests on
that dead band (design review V9): 2.24 / 2.18 V/ms at the slew bench's phase, but the rising
edge reads 1.92 V/ms at the worst of eight phases and the falling edge 1.19 V/ms, where the ring
at mid-supply + 100 mV runs into the step (slew_phases bench, open). The dead band also leaves
the last 4 to 5 mV of a falling 10 mV step to leakage, so falling steps at mid-supply - 50 mV
take about 1 ms (0.376 kHz, bw_phases bench), and rising steps there reach 3.90 to 4.69 kHz
(open, doc/failures.md). At ff, 70 C, 0.45 V the stage
outputs reach the rail before the restore trip for inputs below mid-supply, and the output sits
up to 57 mV high (open). The process skew sf holds at 70 C, 0.45 V but rings at 0 C, and fs
does not hold (doc/corners.md). The README's table and signoff/pending give the
figures and the open items.

## Input range, load range, supply current and offset

doc/sweeps.md holds these sweeps, each from one run of its `make sweep-...` target on the
extracted core (build/sweeps), with the run named in each section.

- **Input range.** The follower is rated for inputs within 50 mV of mid-supply (0.39 to 0.61 vdd
  at 0.45 V). There both the settled error and the raw ripple hold at tt, ss, 0 C, ff, 70 C and
  sf, 70 C: at most 21.9 mV of error (ff, 70 C at mid-supply - 50 mV) and 0.42 mV of ripple
  (levels bench, extracted core, `make sweep-levels`, build/sweeps/levels.log). At mid-supply
  + 100 mV (0.72 vdd at 0.45 V) the mean error still holds but the output rings 91.6 mV p-p at
  ss, 0 C, and at mid-supply - 100 mV the error is 37.6 mV at ff, 70 C (design review V10), so
  neither end is rated. The rating rests on nominal devices: over 20 mismatch samples at ss,
  0 C the 10 mV steps at mid-supply + 50 mV overshoot more than 20 % in 18 (stability_mismatch),
  so a sample's output can ring at the top of this range too, and the skews sf at 0 C and fs are
  not rated (doc/corners.md). The range sweep of the mean output alone (range bench, each level held
  for 150 of its own limit cycles, `make sweep-range`) holds 25 mV from 0.4 to 0.9 vdd at those
  corners. Below 0.4 vdd the floating rail
  sits low, the leading stage output reaches it before the restore stage switches, and the
  crossing-time gain collapses (6.4 ns/mV at mid-supply, 0.5 ns/mV at 0.1 vdd at tt), so the
  output settles where the down pulse's dead band is crossed: 49.8 mV high at 0.1 vdd at tt and
  118 mV high at ff, 70 C. At 0.2 vdd at tt the output still creeps after 150 cycles (the sweep
  gives no figure) and reached 26.5 mV high after some 400 cycles when that level was run alone
  for longer (doc/failures.md).
- **Input current.** The mean current into inp over whole limit cycles at mid-supply is
  -0.18 pA at tt (idd bench, iin_pa, whole run; the other corners are not run). Each cycle the input pair's gate
  charge kicks back up to some 43 nA through the benches' 10 kOhm source at tt, which averages out.
- **Load range.** The follower is rated for 10 to 50 pF. Over that range the 10 mV steps of the
  step bench hold their 20 % at ss, 0 C and tt (15.0 % at 10 pF, 3.29 % at 20 pF and 2.76 % at
  50 pF at ss, 0 C), and the bandwidth and slew rate fall as 1 / C_L (3.17 kHz at 20 pF at ss,
  0 C). At 20 and 50 pF the steps also hold in all eight phases of step_phases at ss, 0 C (6.87
  and 0.249 %), while at 10 pF one phase of the eight overshoots 111 % (open, stability_phases).
  Below 10 pF the gain per cycle, which goes as 1 / C_L, passes the value at which the sampled
  loop rings: 5 pF overshoots 46.5 % at tt and 622 % at ss, 0 C, and 2 pF does not settle
  (design review V7).
- **Supply current.** At tt the idd bench splits the 172.0 nA by block in one transient: the
  restore pair 78.4 nA, the look-up with rail_b 42.4 nA, the tail and pair 30.8 nA, the output
  stacks' gates 18.5 nA and the pulses 2.1 nA (whole run). Over corners (`make sweep-idd`):
  172 nA at tt, 7.1 nA at ss, 0 C, 0.45 V, 1151 nA at ff, 70 C, 0.55 V,
  455 nA at ff, 70 C, 0.45 V, 48.3 nA at sf, 70 C and 2.8 nA at sf, 0 C (0.45 V); at fs the
  follower does not settle (skew_fs).
- **Offset.** Over 40 mismatch samples: sigma 6.02 mV at tt (whole run), 0.34 mV mean with a
  sigma of 6.3 mV at ss, 0 C, and 13.2 mV mean with a sigma of 5.92 mV at ff, 70 C (the mean
  there is the follower error at ff, 70 C).

## Model

model/digota_model.py is the switching law in discrete time. Its state is the shared rail, both
stage outputs and both restore threshold nodes, and within a phase C dv/dt = I(v): C is the
capacitance matrix of those nodes (each node's total, less its couplings to the others, the
wiring from the extracted netlist), the stage currents come from DC tables of fi_stage against
input, rail and output, and each threshold node's current from a DC table of restore_inv's first
stage against its input and its own level. rail_b's edges move every node by the charge that they
put on the rail and the outputs. A stage has crossed when its threshold node falls through the
level at which the restore output switches, and the difference of the crossings, through the
restore chain's transfer to p and m, is a pulse whose charge Q(dt) goes to the 10 pF load, up and
down each on its own measured charge curve, which holds the down pulses' late start; the charge
bench samples Q(dt) at 20 log-spaced widths from 0.3 to 80 % of the crossing time, and the model
bench prints how far the gain and the THD move when every other width is left out (rows
model_grid_gain and model_grid_thd, 10 % allowed). The rising
phase ends a measured look-up delay after the later crossing, and the reset pulls both outputs
down until both threshold nodes are back up and a measured delay has passed. The idle driver's
leakage is added between pulses at every output level, mid-supply included. Every parameter comes from block benches of the cells at the
corner (model/blocks.py, decks in model/decks/); the charge bench carries every wiring capacitor
of the drawn core onto its blocks' nodes.

`signoff sim signoff/digota.toml model --corner C` runs the blocks, the model, and the
transistor follower's 10 mV step on the extracted core for comparison, in about 4 minutes a
corner. Figures from the model bench (whole run; model
unless named transistors):

| figure | tt | ss_cold |
|---|---|---|
| THD, 100 mVpp at 100 Hz, % | 0.159 | 2.25 |
| open-loop DC gain, dB | 61.7 | 70.8 |
| Gm at balance, nS | 811 | 77.2 |
| bandwidth, 10 mV step, kHz | 67.7 | 5.55 |
| bandwidth, transistors (extracted core), kHz | 82.5 | 7.86 |
| bandwidth error, % | 18.0 | 29.4 |
| slew rise / fall, V/ms | 33.3 / 17.6 | none (does not settle at mid-supply + 100 mV) |
| pulse width per mV at mid-supply, ns | 6.31 | 191 |
| limit cycle, kHz | 992 | 50.7 |
| input-referred noise, 1 Hz to 5 kHz, uV rms | 31.1 | 120 |
| gain / THD moved by a halved Q(dt) grid, % | 3.93 / 4.13 | 2.63 / 4.98 |

At tt the model's limit cycle runs at 0.99 MHz against about 0.86 MHz on the transistors (the
step deck's probe), and its bandwidth agrees within 18 %. At ss, 0 C the model's THD, 2.25 %,
sits beside the transistors' 2.29 % and misses the specification's 2 %; its down pulses start
some 1.2 us late on the charge bench, against 1.34 us on the extracted core's pulse bench. There
the model follower does not settle with its input at mid-supply + 100 mV, where its pulse gain
is about 720 ns/mV, so it gives no slew figure; the transistors ring there too (92 mV p-p on
the slew bench, run build/slew_ss_cold), but steadily, so their mean settles.

The design review's R4 test is the pulse_gain bench (model/pulse_gain.py, `signoff sim
signoff/digota.toml pulse_gain --corner C`, about 4.5 minutes a corner). It holds out at
mid-supply, as the pulse bench does, steps the input difference through 0, +-1 and +-2 mV at
mid-supply and +-50 mV, and reads the pulse width per mV at p and m on the extracted core beside
the model's at the same inputs, each with the rail at its fixed point. It then adds a
sky130_fd_pr__cap_mim_m3_1 of the model's own C_rail from vsp to vss in a copy of the netlist,
which the model sees only through that netlist, and runs both again. Figures in ns/mV (whole run):

| figure | tt | ss_cold |
|---|---|---|
| transistors, mid-supply / +50 mV / -50 mV | 6.39 / 9.41 / 4.40 | 218 / 381 / 161 |
| model | 6.46 / 8.68 / 5.20 | 190 / 324 / 147 |
| worst error, % (25 allowed) | 18.3 | 15.0 |
| C_rail of the model, plain / doubled, fF | 128.9 / 257.8 | 49.7 / 99.5 |
| kit capacitor, um | 7.88 x 7.88 | 4.48 x 4.48 |
| transistors, rail doubled | 7.32 / 10.07 / 5.57 | 224 / 382 / 169 |
| model, rail doubled | 7.18 / 9.30 / 6.07 | 196 / 327 / 156 |
| worst error, rail doubled, % | 9.05 | 14.5 |
| shift with the rail doubled, transistors, % | 14.5 / 7.0 / 26.6 | 2.5 / 0.3 / 5.4 |
| shift with the rail doubled, model, % | 11.2 / 7.1 / 16.7 | 3.1 / 1.0 / 5.8 |
| worst shift difference, points (10 allowed) | 9.89 | 0.68 |

The model now follows the transistors within the specification's 25 % at both corners, with the
rail doubled too, and its shift with the rail within 10 points. Its largest miss is at
mid-supply - 50 mV at tt, where the restore chain shrinks the pulse by 0.81 on the transistors.

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. .noise of the input pair at its rising-phase operating point, averaged over
the crossing time and sampled once a cycle with its aliases folded into the band, gives the pair's
part; .noise of restore_inv's threshold stage at its trip, integrated up to the bandwidth of a
crossing, gives a timing error of each crossing. Both are carried into the model's THD run as a
seeded random timing error each cycle (54 ns rms at ss_cold).

`make thd` runs the transistor follower with the same sine at ss_cold (benches/thd.sp) beside
the model: 2.29 % on the extracted core (`make thd` on the circuit of 6f6f423, unchanged since)
against the model's 2.25 % (whole run). Both miss the specification's 2 %. The transistors' down
pulses start 1.34 us late, and the model, whose down pulses start some 1.2 us late, follows that
dead band (the model before its R4 change gave
1.08 % with a dead band of 0.62 us and 2.39 % with 1.34 us, without jitter).
A narrower dead band brings the transistors to 1.42 to 1.52 %, but breaks the stability row at
ss, 0 C, because the dead band is what holds the gain per cycle at the top of the signal window
(doc/failures.md, signoff/pending thd).

## Plots

Drawn by `make datasheet` (doc/plots.py for the waveforms and the offset histogram, from the
whole run's build/signoff/digota/spec; doc/model_plots.py for the model against the transistors,
from the same run's model bench and `make thd`; layout/plot_layout.py for the layout), from the
clean clone of 6f6f423, with `make thd` run there after it. They were not redrawn from the runs of
c1884ca and 4acb7ff: the circuit is unchanged since, and the model's THD at ss, 0 C moved from 2.30 to
2.25 % and its gain at tt from 62.8 to 61.7 dB.

| plot | content |
|---|---|
| doc/step_tt.png | 10 mV steps at mid-supply and mid-supply +-50 mV, tt |
| doc/step_ss_cold.png | the same steps at ss, 0 C, 0.45 V |
| doc/step_phases_ss_cold.png | 10 mV steps at mid-supply + 50 mV at eight phases of the limit cycle, ss, 0 C: from 1.1 % to 111 % overshoot |
| doc/slew_ss_cold.png | 200 mV steps up and down at ss, 0 C, 0.45 V |
| doc/model_step_ss_cold.png | the 10 mV step at mid-supply, ss, 0 C: the model (doc/model_plots.py, parameters of the whole run's model bench) against the transistors (the same bench's step on the extracted core) |
| doc/thd_ss_cold.png | harmonics of the 100 mVpp, 100 Hz sine at ss, 0 C: the transistors (make thd, extracted) beside the model |
| doc/offset_tt.png | follower offset over the 40 mismatch samples at tt (sigma 6.02 mV) |
| doc/layout.png | the drawn core |

## Layout

layout/digota_layout.py draws the core from cells/*.spice (`make layout`), so a change of size
or connection in a cell reaches the GDS; doc/layout.png shows it. The nfets sit in the lower row
over a substrate tap to vss, the pfets in the upper row in one n-well over a tap to vdd. Each
terminal goes up on met1 to a met2 track of its net in the channel above its row; a net used in
both rows joins its tracks with a met3 column. The input pfets form one common-centroid island
of two-finger units (D A B B A D, 3 um fingers) with a dummy at each end tied to vsp; the P-side
and M-side copies of fi_stage and restore_inv are mirrored about the pair's axis,
their nets on neighbouring track levels; the output driver is at the left edge, the look-up and
rail driver at the right. The core is 55.1 um by 26.2 um (1441 um2) and passes KLayout's and Magic's DRC and LVS
(signoff/digota_core.toml). As a follower, extracted, it holds its input within 6.6 mV at tt,
1.3 mV at ss_cold and 21.9 mV at ff_hot (whole run of `make test`, README's table).

## Digital view of the look-up logic

The transistor cell cells/cm_lut.spice is the product; rtl/cm_lut.sv is its SystemVerilog view
for digital tools: one D latch, open while sp and sm agree, whose D is the majority of sp, sm and
its own state, so that D never moves as the latch shuts. tb/cm_lut_tb.sv checks it in Icarus on
tests/cases/lut_vectors.txt, the input states whose PWL sources the transistor lut bench includes
(benches/lib/lut_sources.inc, generated by benches/lut_vectors.py), and starts it from an unknown
state for the reset test. flow/lut_flow.sh takes it through the stock OpenROAD flow on sky130hd
(slow ss, -40 C, 1.60 V and fast ff, -40 C, 1.95 V Liberty; 5 % derate early and late; timing
model in flow/cm_lut.sdc) and runs the routed netlist in the same bench. Figures of
`signoff sim signoff/digota.toml lut_rtl --corner tt` and `... lut_flow --corner tt` (no
corners of their own):

| figure | value | source |
|---|---|---|
| lut_rtl failures, unknown_outputs | 0, 0 | SystemVerilog view, Icarus |
| lut_flow slack_ns (worst setup and hold, both corners) | 0.0000 | routed, extracted by the flow |
| hold slack slow, fast | 0.9693 ns, 0.3216 ns | the same run, slack_slow.log and slack_fast.log |
| lut_flow violations (routing DRC) | 0 | routed |
| lut_flow routed_failures, routed_unknown_outputs | 0, 0 | routed netlist, kit cell models at unit delay, Icarus |

The setup slack is 0.0000 ns at both corners because the latch's D path flows through the open
latch: static timing lends it time from the gate (1.42 ns of 4.51 ns allowed at the slow corner)
and reports that endpoint at zero. The flow buffers each of the three ports with its choice of
buffer there, sky130_fd_sc_hd__clkdlybuf4s15_1, found no hold or setup miss to repair, and the
routed netlist's bench covers the buffered design.
The flow's corners are the standard-cell library's own (1.60 and 1.95 V), not the IP's 0.45 to
0.55 V supply: the slack says that the view is a well-formed latch design for
digital tools, not how fast the transistor look-up is at 0.5 V; that is the lut bench's
settle_ns (440 ns at tt, 880 ns at ss, 0 C, 0.45 V, schematic, the same lut_sources include).
