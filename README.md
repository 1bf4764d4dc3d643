# madcap-ota

A nanowatt digital-based OTA for SKY130: the floating-inverter DIGOTA, built from
nfet_01v8_lvt and pfet_01v8_lvt devices only. As a unity follower it drives 10 pF from a 0.45 to
0.55 V supply, 0 to 70 C, for the always-on front end of a harvester-powered condition-monitoring
node. It has no bias or reference inside: it self-oscillates, and the difference in timing
between two floating-inverter stages on shared floating rails is turned into charge on the
output.

```
 inp -->[fi_stage P]--fp-->[restore_inv P]--p--+------------------------------+
             ^  ^                              |                              v
             |  | vsp,vsn                      +-->[cm_lut]--rail_b--+   [out_driver]--> out --+-- 10 pF
             |  +-----------[rail_driver]<------------------------+--+        ^                 |
             |  v                              |                              |                 |
 inm -->[fi_stage M]--fm-->[restore_inv M]--m--+------------------------------+                 |
  ^                                                                                             |
  +------------------------------- unity follower: inm = out -----------------------------------+
```

Each limit cycle has a rising phase, in which the rail pfet is the tail current of the two input
pfets and the stage with the lower input crosses vdd/2 first, and a reset phase, in which both
stage outputs are returned to vss at full gate drive. While exactly one stage has crossed its
restore trip the output driver moves out towards the other input, and the rising phase ends as
soon as both have crossed. The datasheet (doc/datasheet.md) gives the
ports, the phases and the changes from the published design.

## Results

The table below is written by `python3 doc/results_table.py` from `spec/values.csv` of the
whole sign-off run that `make test` makes (build/signoff/digota/spec/), here .ci/run on a clean
clone of 4acb7ff with an empty HOME and the distribution's Python first on the path. Every bench of the whole OTA simulates the netlist extracted
from the drawn core (source "extracted"); the lut bench runs the look-up's schematic; "model" is
the discrete-time model of the switching law fitted to block benches of the cells at the same
corner (model/); "digital view" is the look-up logic's SystemVerilog view in Icarus and, routed,
through the stock OpenROAD flow. Every row that is missed stands in signoff/pending with its
reason, and so does the transistor THD of `make thd` (2.29 % at ss_cold, beside the model's
2.25 %). The datasheet rates the input range from the levels sweep (`make sweep-levels`) and the
load range from the sweeps of doc/sweeps.md. The second revision of the signal path is studied
(doc/budget.md) but not on main; signoff/pending says why.

<!-- results begin -->
| row | limit | figure | where | source | status |
|---|---|---|---|---|---|
| follower_bandwidth | >= 5 kHz | 7.86 | ss_cold | extracted | met |
| slew_rise | >= 2 V/ms | 2.24 | ss_cold | extracted | met |
| slew_fall | >= 2 V/ms | 2.18 | ss_cold | extracted | met |
| supply_current | <= 200 nA | 172 | tt | extracted | met |
| startup_yield | >= 0.95  | 1 | ss_cold, mean of 40 samples | extracted | met |
| offset_sigma | <= 8 mV | 6.02 | tt, sigma of 40 samples | extracted | met |
| supply_rejection | <= 3.2 mV | 0.405 | tt | extracted | met |
| thd | <= 2 % | 2.25 | ss_cold | model | missed (see signoff/pending) |
| low_supply_follower | <= 25 mV | 19.3 | tt vdd=0.4 | extracted | met, stretch |
| open_loop_gain | >= 40 dB | 61.7 | tt | model | met, stretch |
| follows_typical | <= 25 mV | 5.16 | tt | extracted | met |
| follows | <= 25 mV | 5.16, 1.28, 21.9, 3.98 | tt, ss_cold, ff_hot, sf_hot | extracted | met |
| stability | <= 20 % | 7.08, 15, 6.12, 2.42 | tt, ss_cold, ff_hot, sf_hot | extracted | met |
| startup | >= 1  | 1, 1, 1, 1 | tt, ss_cold, ff_hot, sf_hot | extracted | met |
| lut_logic | <= 0  | 0, 0, 0, 0 | tt, ss_cold, ff_hot, sf_hot | schematic | met |
| model_agreement | <= 25 % | 18 | tt | model | met |
| lut_view_bench | <= 0  | 0 | tt | digital view | met |
| lut_view_reset | <= 0  | 0 | tt | digital view | met |
| lut_flow_slack | >= 0 ns | 0 | tt | digital view, routed | met |
| lut_flow_violations | <= 0  | 0 | tt | digital view, routed | met |
| lut_flow_function | <= 0  | 0 | tt | digital view, routed | met |
| lut_flow_reset | <= 0  | 0 | tt | digital view, routed | met |
| model_slew_fall | >= 2 V/ms | none | | | no figure in the run's table, missed (see signoff/pending) |
| model_slew_fall_typical | >= 2 V/ms | 17.6 | tt | model | met |
| follow_ripple | <= 5 mV | 0.576, 0.153, 0.952, 0.281 | tt, ss_cold, ff_hot, sf_hot | extracted | met |
| follows_hot_low_supply | <= 25 mV | 56.9 | ff_hot vdd=0.45 | extracted | missed (see signoff/pending) |
| startup_hot_low_supply | >= 1  | 0 | ff_hot vdd=0.45 | extracted | missed (see signoff/pending) |
| pulse_growth | <= 1.1  | none | | | no figure in the run's table, missed (see signoff/pending) |
| pulse_charge | <= 3 % | none | | | no figure in the run's table, missed (see signoff/pending) |
| pulse_match | <= 10 % | none | | | no figure in the run's table, missed (see signoff/pending) |
| startup_hot_low_supply_yield | >= 0.95  | 0.2 | ff_hot vdd=0.45, mean of 40 samples | extracted | missed (see signoff/pending) |
| follower_bandwidth_mismatch | >= 5 kHz | 0.665 to 165, 6 of 20 outside | ss_cold, 20 samples | extracted | missed (see signoff/pending) |
| stability_mismatch | <= 20 % | 10.5 to 133, 18 of 20 outside | ss_cold, 20 samples | extracted | missed (see signoff/pending) |
| slew_rise_mismatch | >= 2 V/ms | none | | | no figure in the run's table, missed (see signoff/pending) |
| slew_fall_mismatch | >= 2 V/ms | none | | | no figure in the run's table, missed (see signoff/pending) |
| stability_phases | <= 20 % | 1.45, 111, 6.17, 0.782 | tt, ss_cold, ff_hot, sf_hot | extracted | missed (see signoff/pending) |
| follower_bandwidth_phases | >= 5 kHz | 0.376 | ss_cold | extracted | missed (see signoff/pending) |
| slew_rise_phases | >= 2 V/ms | 1.92 | ss_cold | extracted | missed (see signoff/pending) |
| slew_fall_phases | >= 2 V/ms | 1.19 | ss_cold | extracted | missed (see signoff/pending) |
| model_pulse_gain | <= 25 % | 18.3, 15 | tt, ss_cold | model against extracted | met |
| model_pulse_gain_rail2 | <= 25 % | 9.05, 14.5 | tt, ss_cold | model against extracted | met |
| model_rail_shift | <= 10 pp | 9.89, 0.682 | tt, ss_cold | model against extracted | met |
| model_grid_gain | <= 10 % | 3.93, 2.63 | tt, ss_cold | model | met |
| model_grid_thd | <= 10 % | 4.13, 4.98 | tt, ss_cold | model | met |
<!-- results end -->

## Using it

You need ngspice 45, the sky130A PDK under $PDK_ROOT, Magic and Netgen, Icarus Verilog, Yosys,
OpenROAD with the stock OpenROAD-flow-scripts in $FLOW_HOME (for the look-up logic's digital
view), Python 3.11 with numpy, pytest, matplotlib and the klayout module, and
`signoff`, the project's sign-off command. `signoff` runs the benches at the corners and holds
each figure to the specification; only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failing item listed in signoff/pending.

| command | what it does |
|---|---|
| `make sim BENCH=step CORNER=ss_cold` | draws the layout, runs one bench of signoff/digota.toml at one corner into build/sim/BENCH_CORNER and prints its figures (follow at tt by default) |
| `make sweeps` | runs the datasheet sweeps of benches/sweeps.toml (`make sweep-range`, `sweep-load`, `sweep-idd`, `sweep-offset`) into build/sweeps, then writes doc/sweeps.md; outside CI |
| `make test` | draws the layout, runs the measurement tests, then `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make lut-flow` | the look-up logic's digital view (rtl/cm_lut.sv) through the stock OpenROAD flow in build/flow/lut; prints slack_ns and violations |
| `make study CORNER=ss_cold` | the open-loop study of the signal path at one corner (tt, ss_cold, ff_hot_low): charge per cycle, G, vdd - vsp and the restore's switching level against the input difference at five levels; outside CI, about 5 minutes at ss_cold |
| `make sweep-levels` | the follower's settled error and raw ripple at mid-supply, +-50 and +-100 mV over the range corners, into build/sweeps/levels.log; outside CI |
| `make thd` | the transistor follower's THD at ss_cold (100 mVpp, 100 Hz, 10 pF) beside the model's; outside CI, about 3 minutes |
| `make datasheet` | redraws the datasheet's plots and its table of figures from the last `make test` run |
| `make layout` | draws the core from cells/*.spice into build/layout/digota.gds (layout/digota_layout.py) and prints its area |
| `signoff run signoff/digota_core.toml` | DRC, LVS and the extracted follower (row follows_drawn) of the drawn core |

CI (.ci/run) installs what it uses and runs `make test`. Its Python packages (pytest, numpy, klayout) go
into a virtual environment under build/venv, which the run puts first on the path, so that it
passes where the distribution's own Python, which refuses pip, comes first. On a clean clone with an empty HOME,
.ci/run took 25 min 15 s on 8 cores (clone of 4acb7ff), under the 30 minutes aimed at; the table
above comes from that run.

## Documents

| file | content |
|---|---|
| doc/datasheet.md | the product datasheet: key figures, pins, operating conditions, the table of every figure over the corners, sweeps, model, noise, changes from the published design, plots, layout |
| doc/budget.md | first-cut and present figures against the plan's budgets, the supply current split by block, and the second revision's open-loop study |
| doc/design_review.rst | the review table: failing case, severity, fix, covering test and its result now |
| doc/corners.md | each block's shortest bench at the crossings of the rated ranges and at the skews, run once outside CI by `python3 doc/corners_table.py` |
| doc/sweeps.md | input range, load range, supply current over corners and skews, offset over mismatch, on the extracted core; written by `python3 doc/sweeps_table.py` from the logs of `make sweeps` |
| doc/failures.md | design failures met, with cause and fix |
| doc/layout.png | the drawn core, from `python3 layout/plot_layout.py build/layout/digota.gds doc/layout.png` |
