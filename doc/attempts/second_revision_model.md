# Second revision: the model on split rails, first cut

A first cut of the behavioural model for the degenerated pair's two half-tail rails joined by
degen, from a scratch copy of the project on the first cut's cells with degen's vdd port
(doc/attempts/second_revision_degenerated_pair.md) and the script-drawn core of
doc/attempts/second_revision_2.md's layout change. The state is six nodes (vspp, vspm, fp, fm and
the two threshold nodes); the rails follow C_rail dv_P/dt = I_tP - I_P - I_j and
C_rail dv_M/dt = I_tM - I_M + I_j, with the join's current I_j from a DC table of degen
(model/decks/degen_dc.sp); capacitances, couplings and rail_b's edge charges are taken per side
from the drawn core; each integration step is capped by the law's fastest rate there; the
pulse-gain bench integrates held inputs directly (two phase maps ran past the 30-minute limit at
ss_cold). Figures reported for it on that extracted core (scratch runs, not repeated here):
model_agreement 19.2 % at tt, model_pulse_gain 13.8 % at tt and 27.9 % at ss_cold (missed),
rail2 13.6 / 24.7 %, rail_shift 4.27 / 6.56 pp, grid 2.90 / 4.07 % and 0.06 / 2.37 %, open-loop
gain 54.4 dB, model_slew_fall_typical 13.4 V/ms, THD 1.32 % at ss_cold; the planted pull-down
fault fails its row by printing nothing (M1 open). It does not know the later cuts' restore port
(rail_b on restore_inv) or the rail equalizer, and benches/lut.sp, benches/study.py and
benches/idd_split.py still name vsp. The diff applies with `patch -p1` on top of the first cut's record;
running it needs the second record's layout change to draw the two-source pair.

```diff
diff --git a/model/blocks.py b/model/blocks.py
index 543121a..b0ee179 100644
--- a/model/blocks.py
+++ b/model/blocks.py
@@ -36,6 +36,16 @@ THRESHOLD_STEP = 0.0025
 THRESHOLD_NODE = "n1"
 THRESHOLD_NETS = ("xrp_n1", "xrm_n1")
 
+# the drawn core's nets of the law's nodes on each side: half-tail rail, stage output, restore
+# threshold node (the schematic's wire loads name it xrp.n1)
+RAILS = {"p": "vspp", "m": "vspm"}
+STAGES = {"p": "fp", "m": "fm"}
+THRESHOLDS = dict(zip(RAILS, THRESHOLD_NETS))
+
+# degen's parts must add up to its current with both gates driven, to this share of it and this
+# many A (the solver's own error is some 1e-5 of the share and 1e-14 A)
+JOIN_ADDS_UP = (1e-3, 1e-13)
+
 
 class ParameterError(Exception):
     """A block bench gave a figure that the model cannot use."""
@@ -130,7 +140,8 @@ def drawn_wiring(netlist, path, nodes):
                 continue
             ends = []
             for net in words[1:3]:
-                instance, _, inner = net.partition("_")
+                # a block's node is xrp_n1 in the extraction and xrp.n1 in the schematic's wire loads
+                instance, _, inner = net.replace(".", "_", 1).partition("_")
                 if net in names:
                     ends.append(names[net])
                 elif inner and instance in ("xrp", "xrm", "xlut", "xout", "xrail"):
@@ -186,8 +197,8 @@ def threshold_table(where, probe, node_trip):
 
 
 def threshold_capacitance(where, probe, trip, node_trip):
-    """The threshold node's capacitance and its coupling to the stage output: devices at the
-    restore trip plus the drawn core's wiring."""
+    """Each side's threshold node capacitance and its coupling to its stage output: devices at
+    the restore trip plus that side's wiring in the drawn core."""
     folder = spice.run(where, "threshold_ac", ["cm_lut", "out_driver"], {"in_level": trip, "node_level": node_trip},
                        netlist=probe)
     data = read_columns(os.path.join(folder, "threshold_ac.data"))
@@ -195,13 +206,12 @@ def threshold_capacitance(where, probe, trip, node_trip):
     if not (0 < node < 1e-12 and 0 < coupled < node):
         raise ParameterError(f"threshold node {node:.3g} F with {coupled:.3g} F to its input")
     netlist = where["netlist"]
-    wires = [wiring(netlist, (net,)) for net in THRESHOLD_NETS]
-    couples = [coupling(netlist, stage, net) for stage, net in zip(("fp", "fm"), THRESHOLD_NETS)]
-    return node + float(np.mean(wires)), coupled + float(np.mean(couples))
+    return ({side: node + wiring(netlist, (net, net.replace("_", ".", 1))) for side, net in THRESHOLDS.items()},
+            {side: coupled + coupling(netlist, STAGES[side], net) for side, net in THRESHOLDS.items()})
 
 
 def stage_table(where):
-    """fi_stage and tail currents on the (input, rail, output) grid, in A, positive into the node."""
+    """fi_stage and half-tail currents on the (input, rail, output) grid, in A, positive into the node."""
     vdd = where["vdd"]
     count = int(round(2 * INPUT_SPAN / INPUT_STEP)) + 1
     low = vdd / 2 - INPUT_SPAN
@@ -220,16 +230,55 @@ def stage_table(where):
     def grid(name, sign):
         return np.transpose(sign * data[name].reshape(shape), (0, 2, 1))
 
-    tail = data["i(vtail_on)"].reshape(shape)[0, 0, :]
-    tail_off = data["i(vtail_off)"].reshape(shape)[0, 0, :]
+    # each half tail against its own rail's level, into that rail
+    tails = {f"tail_{state}_{side}": (-data[f"i(vtail_{state}_{side})"].reshape(shape)[0, 0, :]).tolist()
+             for state in ("on", "off") for side in RAILS}
     return {
         "inputs": inputs.tolist(), "rails": rails.tolist(), "outs": outs.tolist(),
         "rise_out": grid("i(vrise_out)", -1).tolist(), "rise_rail": grid("i(vrise_rail)", 1).tolist(),
         "reset_out": grid("i(vreset_out)", -1).tolist(), "reset_rail": grid("i(vreset_rail)", 1).tolist(),
-        "tail_on": (-tail).tolist(), "tail_off": (-tail_off).tolist(),
+        **tails,
     }
 
 
+def join_grids(data, inputs, rails):
+    """degen's current from the P rail into the M rail, split by the gate that sets each part.
+
+    p(inp, vspp, vspm) and m(inm, vspp, vspm) are the parts that each gate adds to off(vspp, vspm),
+    the current with both gates at vdd; their sum is the cell's current. The copy with both gates
+    at the level must give that sum, or the cell is not one part per input.
+    """
+    shape = (len(inputs), len(rails), len(rails))
+    if len(data["v(rp)"]) != np.prod(shape):
+        raise ParameterError(f"degen_dc: {len(data['v(rp)'])} points for a grid of {shape}")
+
+    # the deck sweeps the P rail fastest, then the M rail, then the gate level
+    def grid(name):
+        return np.transpose(data[name].reshape(shape), (0, 2, 1))
+
+    off = grid("i(vjo)")
+    parts = {"p": grid("i(vjp)") - off, "m": grid("i(vjm)") - off}
+    both = grid("i(vjb)")
+    miss = np.abs(both - (parts["p"] + parts["m"] + off))
+    if not np.all(miss <= JOIN_ADDS_UP[0] * np.abs(both) + JOIN_ADDS_UP[1]):
+        raise ParameterError(f"degen's parts miss its current with both gates driven by up to {np.max(miss):.3g} A")
+    return {"inputs": list(inputs), "rails": list(rails), "p": parts["p"].tolist(), "m": parts["m"].tolist(),
+            "off": off[0].tolist()}
+
+
+def join_table(where, table):
+    """degen's DC table on the stage table's input and rail grids: current from the P rail into the M rail."""
+    inputs, rails = np.array(table["inputs"]), np.array(table["rails"])
+    step = float(np.mean(np.diff(rails)))
+    folder = spice.run(where, "degen_dc", ["degen"],
+                       {"vin_lo": float(inputs[0]), "vin_step": INPUT_STEP, "vin_count": len(inputs), "rail_step": step})
+    data = read_columns(os.path.join(folder, "degen_dc.data"))
+    found = np.unique(np.round(data["v(rp)"], 9))
+    if len(found) != len(rails) or np.max(np.abs(found - rails)) > 1e-6:
+        raise ParameterError(f"degen_dc: rails {found[0]:.4g} to {found[-1]:.4g} in {len(found)}, not the stage table's")
+    return join_grids(data, inputs, rails)
+
+
 def driver_table(where):
     """out_driver current into out against the output level, in every gate state."""
     folder = spice.run(where, "driver_dc", ["out_driver"])
@@ -258,41 +307,47 @@ def interpolate(table, name, vin, vrail, vout):
     return float(block[0] * (1 - fk) + block[1] * fk)
 
 
-def rail_balance(table, vin, vout):
-    """Rail level at which the tail feeds both stages, each at vout, in the rising phase."""
+def rail_balance(table, vin, vout, side):
+    """Level of one side's rail at which its half tail feeds its stage at vout, in the rising
+    phase, both inputs at vin: the rails then sit alike and the join carries nothing."""
     rails = np.array(table["rails"])
-    excess = [np.interp(rail, rails, table["tail_on"]) - 2 * interpolate(table, "rise_rail", vin, rail, vout)
+    excess = [np.interp(rail, rails, table[f"tail_on_{side}"]) - interpolate(table, "rise_rail", vin, rail, vout)
               for rail in rails]
     return first_crossing(rails, np.array(excess), 0.0, rising=False)
 
 
 def node_capacitance(where, trip, rail, probe, node_trip):
-    """C_n and C_rail: device capacitance of the schematic blocks plus the drawn core's wiring,
-    with the threshold nodes held; and the wiring between the law's nodes."""
-    extra = loads(where["netlist"], "vsp", "rb")
+    """C_n and C_rail of each side: device capacitance of the schematic blocks plus that side's
+    wiring in the drawn core, with the threshold nodes and the other rail held; the wiring between
+    the law's nodes; and c_stage and c_rail, the means of the two sides.
+    """
+    extra = loads(where["netlist"], RAILS["p"], "rbp") + loads(where["netlist"], RAILS["m"], "rcm")
     folder = os.path.join(where["dir"], "node_ac")
     os.makedirs(folder, exist_ok=True)
     with open(os.path.join(folder, "drawn.inc"), "w") as handle:
-        handle.write("* devices of the drawn core on the rail alone\n" + "\n".join(extra) + "\n")
-    folder = spice.run(where, "node_ac", ["fi_stage", "rail_driver"],
+        handle.write("* devices of the drawn core on one rail alone\n" + "\n".join(extra) + "\n")
+    folder = spice.run(where, "node_ac", ["fi_stage", "rail_driver", "degen"],
                        {"vin_level": where["vdd"] / 2, "vout_level": trip, "vrail_level": rail, "vnode_level": node_trip},
                        netlist=[probe, os.path.join(folder, "drawn.inc")])
     data = read_columns(os.path.join(folder, "node_ac.data"))
-    devices_stage, devices_rail = float(data["c_stage"][0]), float(data["c_rail"][0])
-    if not (0 < devices_stage < 1e-12 and 0 < devices_rail < 1e-12):
-        raise ParameterError(f"node capacitance {devices_stage:.3g} F and {devices_rail:.3g} F out of range")
+    devices = {name: float(data[name][0]) for name in ("c_stage", "c_rail_p", "c_rail_m")}
+    if not all(0 < value < 1e-12 for value in devices.values()):
+        raise ParameterError(f"node capacitances {devices} F out of range")
     netlist = where["netlist"]
-    stage_wiring = wiring(netlist, ("fp",)) / 2 + wiring(netlist, ("fm",)) / 2
+    stages = {side: devices["c_stage"] + wiring(netlist, (net,)) for side, net in STAGES.items()}
+    rails = {side: devices[f"c_rail_{side}"] + wiring(netlist, (net,)) for side, net in RAILS.items()}
+    other = {"p": "m", "m": "p"}
+    couplings = {"rail_rail": coupling(netlist, RAILS["p"], RAILS["m"]),
+                 "stage_stage": coupling(netlist, STAGES["p"], STAGES["m"])}
+    for side in RAILS:
+        # each rail to its own stage's output and across to the other's, and each to rail_b
+        couplings[f"rail_stage_{side}"] = coupling(netlist, RAILS[side], STAGES[side])
+        couplings[f"rail_{side}_stage_{other[side]}"] = coupling(netlist, RAILS[side], STAGES[other[side]])
+        couplings[f"rail_rail_b_{side}"] = coupling(netlist, RAILS[side], "rail_b")
+        couplings[f"stage_rail_b_{side}"] = coupling(netlist, STAGES[side], "rail_b")
     return {
-        "c_stage": devices_stage + stage_wiring,
-        "c_rail": devices_rail + wiring(netlist, ("vsp",)),
-        "c_stage_wiring": stage_wiring,
-        "couplings": {
-            "rail_stage": (coupling(netlist, "vsp", "fp") + coupling(netlist, "vsp", "fm")) / 2,
-            "stage_stage": coupling(netlist, "fp", "fm"),
-            "rail_rail_b": coupling(netlist, "vsp", "rail_b"),
-            "stage_rail_b": (coupling(netlist, "fp", "rail_b") + coupling(netlist, "fm", "rail_b")) / 2,
-        },
+        "c_stage": float(np.mean(list(stages.values()))), "c_rail": float(np.mean(list(rails.values()))),
+        "c_stages": stages, "c_rails": rails, "couplings": couplings,
     }
 
 
@@ -309,22 +364,27 @@ def edge_charge(time, current, at, window):
 
 
 def rail_edges(where, rail, couplings):
-    """Charge that rail_b's falling and rising edges put on the rail and on each stage output:
+    """Charge that rail_b's falling and rising edges put on each rail and each stage output:
     devices from a transient of the blocks with those nodes held, plus the drawn core's wiring.
     The outputs sit at vss at the falling edge and at the rail at the rising edge."""
     vdd, fall_at, rise_at, window = where["vdd"], 20e-9, 60e-9, 5e-9
-    folder = spice.run(where, "rail_edge", ["fi_stage", "rail_driver", "restore_inv"],
+    folder = spice.run(where, "rail_edge", ["fi_stage", "rail_driver", "restore_inv", "degen"],
                        {"rail_level": rail, "out_level": rail, "fall_at": fall_at, "rise_at": rise_at, "window": window})
     data = read_columns(os.path.join(folder, "rail_edge.data"))
     time = data["time"]
     edges = {}
     for name, at, swing in (("fall", fall_at, -vdd), ("rise", rise_at, vdd)):
-        stage = (edge_charge(time, data["i(vfp)"], at, window) + edge_charge(time, data["i(vfm)"], at, window)) / 2
-        edges[name] = {"rail": edge_charge(time, data["i(vsp)"], at, window) + couplings["rail_rail_b"] * swing,
-                       "stage": stage + couplings["stage_rail_b"] * swing}
-    if not (edges["fall"]["rail"] < 0 < edges["rise"]["rail"]):
-        raise ParameterError(f"rail_b's edges put {edges['fall']['rail']:.3g} C and {edges['rise']['rail']:.3g} C "
-                             "on the rail: not against the edge's sign")
+        edges[name] = {}
+        for side in RAILS:
+            edges[name][f"rail_{side}"] = (edge_charge(time, data[f"i({RAILS[side]})"], at, window)
+                                           + couplings[f"rail_rail_b_{side}"] * swing)
+            edges[name][f"stage_{side}"] = (edge_charge(time, data[f"i(v{STAGES[side]})"], at, window)
+                                            + couplings[f"stage_rail_b_{side}"] * swing)
+    for side in RAILS:
+        fall, rise = edges["fall"][f"rail_{side}"], edges["rise"][f"rail_{side}"]
+        if not fall < 0 < rise:
+            raise ParameterError(f"rail_b's edges put {fall:.3g} C and {rise:.3g} C on rail {side}: "
+                                 "not against the edge's sign")
     return edges
 
 
@@ -332,18 +392,22 @@ def stage_ramp(law, vdd, rail, duration, steps=400):
     """(time, level) of a stage output in a rising phase at mid-supply, both inputs equal.
 
     The law's own integration, so that the charge bench's restore stages see the ramp that the
-    stages make, slowing as the outputs near the rail.
+    stages make, slowing as the outputs near the rail, where the pair in triode ties them to it.
+    The law's steps end where its step bound puts them; the ramp is read at even times, so
+    that two shifted copies of it meet at a corner only when the shift is a whole step (two
+    sources' corners at one instant stop ngspice's charge bench, "timestep too small").
     """
-    state = law.edge("fall", np.array([[rail], [0.0], [0.0], [vdd], [vdd]]))
+    state = law.edge("fall", np.array([[rail], [rail], [0.0], [0.0], [vdd], [vdd]]))
     inputs = np.array([vdd / 2])
     step = duration / steps
-    points = [(0.0, float(state[digota_model.OUT_P, 0]))]
-    for number in range(steps):
-        slope = law.derivatives("rise", inputs, inputs, state)
-        guess = state + step * slope
-        state = state + step / 2 * (slope + law.derivatives("rise", inputs, inputs, guess))
-        points.append(((number + 1) * step, float(state[digota_model.OUT_P, 0])))
-    return points
+    times, levels = [0.0], [float(state[digota_model.OUT_P, 0])]
+    while times[-1] < duration:
+        spent, state = digota_model.integrate(law, "rise", inputs, inputs, state, step,
+                                              lambda spent, state, old, steps: spent >= step * (1 - 1e-9))
+        times.append(times[-1] + float(spent[0]))
+        levels.append(float(state[digota_model.OUT_P, 0]))
+    even = step * np.arange(steps + 1)
+    return list(zip(even.tolist(), np.interp(even, times, levels).tolist()))
 
 
 def stimulus(path, ramp, fall_slope, widths, crossing):
@@ -380,7 +444,7 @@ def phase_chain(where, node_trip, slopes, crossing, driver, drive, ramp):
     os.makedirs(folder, exist_ok=True)
     cycles, stop = stimulus(os.path.join(folder, "stimulus.inc"), ramp, slopes[1], widths, crossing)
     wires = os.path.join(folder, "wiring.inc")
-    drawn_wiring(where["netlist"], wires, ("fp", "fm", "p", "m", "rail_b", "vsp", "vsn", "vdd", "out"))
+    drawn_wiring(where["netlist"], wires, ("fp", "fm", "p", "m", "rail_b", *RAILS.values(), "vsn", "vdd", "out"))
     folder = spice.run(where, "phase_chain", ["restore_inv", "cm_lut", "rail_driver", "out_driver"],
                        {"tstop": stop, "tmax": min(crossing / 500, vdd / slopes[1] / 5)}, netlist=wires)
     data = read_columns(os.path.join(folder, "phase_chain.data"))
@@ -436,7 +500,7 @@ def band_integral(frequency, density, low, high):
 
 def noise(where, trip, trip_first, slope):
     """Input pair and restore noise densities from .noise at their operating points."""
-    folder = spice.run(where, "noise", ["fi_stage", "restore_inv", "rail_driver"],
+    folder = spice.run(where, "noise", ["fi_stage", "restore_inv", "rail_driver", "degen"],
                        {"vin_level": where["vdd"] / 2, "trip": trip, "trip_first": trip_first})
     pair = read_columns(os.path.join(folder, "noise_pair.data"))
     restore = read_columns(os.path.join(folder, "noise_restore.data"))
@@ -456,11 +520,16 @@ def measure(where):
         raise ParameterError(f"restore trip {trip:.4g} V outside the supply's middle")
     probe = restore_probe(where)
     table = stage_table(where)
+    join = join_table(where, table)
     threshold = threshold_table(where, probe, node_trip)
     driver = driver_table(where)
-    rail = rail_balance(table, vdd / 2, trip)
+    balance = {side: rail_balance(table, vdd / 2, trip, side) for side in RAILS}
+    # the blocks' operating points at the rails' mean level: the two sides are built alike
+    rail = float(np.mean(list(balance.values())))
     nodes = node_capacitance(where, trip, rail, probe, node_trip)
-    nodes["c_threshold"], nodes["couplings"]["stage_threshold"] = threshold_capacitance(where, probe, trip, node_trip)
+    nodes["c_thresholds"], couples = threshold_capacitance(where, probe, trip, node_trip)
+    nodes["c_threshold"] = float(np.mean(list(nodes["c_thresholds"].values())))
+    nodes["couplings"].update({f"stage_threshold_{side}": value for side, value in couples.items()})
     edges = rail_edges(where, rail, nodes["couplings"])
     stage_current = interpolate(table, "rise_out", vdd / 2, rail, trip)
     reset_current = -interpolate(table, "reset_out", vdd / 2, rail, trip)
@@ -470,12 +539,12 @@ def measure(where):
     crossing = trip / slopes[0]
     outs = np.array(driver["outs"])
     drive = {"up": float(np.interp(vdd / 2, outs, driver["up"])), "down": float(np.interp(vdd / 2, outs, driver["down"]))}
-    law = digota_model.Law({**nodes, "table": table, "threshold": threshold, "edges": edges})
+    law = digota_model.Law({**nodes, "table": table, "join": join, "threshold": threshold, "edges": edges})
     ramp = stage_ramp(law, vdd, rail, 3 * crossing)
     chain = phase_chain(where, node_trip, slopes, crossing, driver, drive, ramp)
     return {
-        "corner": where["name"], "vdd": vdd, "trip": trip, "rail_balance": rail,
-        "c_load": 10e-12, **nodes, "table": table, "threshold": threshold, "edges": edges,
+        "corner": where["name"], "vdd": vdd, "trip": trip, "rail_balance": balance,
+        "c_load": 10e-12, **nodes, "table": table, "join": join, "threshold": threshold, "edges": edges,
         "driver": driver, "chain": chain,
         "noise": noise(where, trip, trip_first, slopes[0]), "rise_slope": slopes[0],
     }
diff --git a/model/decks/degen_dc.sp b/model/decks/degen_dc.sp
new file mode 100644
index 0000000..96f4efd
--- /dev/null
+++ b/model/decks/degen_dc.sp
@@ -0,0 +1,44 @@
+* degen DC table: current from the P rail into the M rail
+* The runner sets the gate levels (vin_lo, vin_step, vin_count) and the rail step. The cell's
+* devices are in parallel, each gated by one input, so its current is one part per input: four
+* copies at the same rails give the P part (M gates at vdd, off), the M part (P gates at vdd),
+* both gates at vdd, and both gates at the level, which checks that the parts add up.
+.param vin_lo={vdd/2} vin_step=10m vin_count=1 rail_step=5m
+.csparam supply={vdd}
+.csparam vlo={vin_lo}
+.csparam vstep={vin_step}
+.csparam count={vin_count}
+.csparam rstep={rail_step}
+
+* supply, gate level, the two rails
+vdd vdd 0 {vdd}
+vin in 0 {vin_lo}
+vrp rp 0 {vdd}
+vrm rm 0 {vdd}
+
+* each copy's current from the P rail, through its sense source
+vjp rp rp_p 0
+xjp rp_p rm in vdd vdd degen
+vjm rp rp_m 0
+xjm rp_m rm vdd in vdd degen
+vjo rp rp_o 0
+xjo rp_o rm vdd vdd vdd degen
+vjb rp rp_b 0
+xjb rp_b rm in in vdd degen
+
+.control
+set num_threads=1
+set wr_singlescale
+set wr_vecnames
+set appendwrite
+let k = 0
+while k < count
+  let level = vlo + k * vstep
+  alter vin dc = $&level
+  dc vrp 0 $&supply $&rstep vrm 0 $&supply $&rstep
+  let vin_level = 0 * v(rp) + level
+  wrdata degen_dc.data vin_level v(rp) v(rm) i(vjp) i(vjm) i(vjo) i(vjb)
+  destroy
+  let k = k + 1
+end
+.endc
diff --git a/model/decks/fi_table.sp b/model/decks/fi_table.sp
index eb3c0a7..8a71217 100644
--- a/model/decks/fi_table.sp
+++ b/model/decks/fi_table.sp
@@ -1,7 +1,8 @@
 * fi_stage and rail_driver DC tables
 * The runner sets vin_lo, vin_step, vin_count, the rail and output steps and the lowest output. The stage
 * terminals each have a sense source; vsn sits at vss, so the table's stage current is the
-* pfets' current less that of the nfet at its largest.
+* pfets' current less that of the nfet at its largest. Each half tail feeds its own rail; both
+* rails sit at the swept level, each through its own sense source.
 .param vin_lo={vdd/2} vin_step=10m vin_count=1 rail_step=5m out_step=10m out_low=0
 .csparam supply={vdd}
 .csparam vlo={vin_lo}
@@ -27,11 +28,13 @@ vreset_out outn out_s 0
 vreset_rail rail rail_s 0
 xreset in out_s rail_s 0 vdd vdd 0 fi_stage
 
-* tail: rail pfet on in the rising phase, off in the reset phase
-vtail_on rail rail_t 0
-xtail_on 0 rail_t vsn_t vdd 0 rail_driver
-vtail_off rail rail_o 0
-xtail_off vdd rail_o vsn_o vdd 0 rail_driver
+* half tails: rail pfets on in the rising phase, off in the reset phase
+vtail_on_p rail rail_tp 0
+vtail_on_m rail rail_tm 0
+xtail_on 0 rail_tp rail_tm vsn_t vdd 0 rail_driver
+vtail_off_p rail rail_op 0
+vtail_off_m rail rail_om 0
+xtail_off vdd rail_op rail_om vsn_o vdd 0 rail_driver
 
 .control
 set num_threads=1
@@ -44,7 +47,7 @@ while k < count
   alter vin dc = $&level
   dc vrail 0 $&supply $&rstep vout $&olow $&supply $&ostep
   let vin_level = 0 * v(rail) + level
-  wrdata fi_table.data vin_level v(rail) v(outn) i(vrise_out) i(vrise_rail) i(vreset_out) i(vreset_rail) i(vtail_on) i(vtail_off)
+  wrdata fi_table.data vin_level v(rail) v(outn) i(vrise_out) i(vrise_rail) i(vreset_out) i(vreset_rail) i(vtail_on_p) i(vtail_on_m) i(vtail_off_p) i(vtail_off_m)
   destroy
   let k = k + 1
 end
diff --git a/model/decks/node_ac.sp b/model/decks/node_ac.sp
index 7454943..fb8d48d 100644
--- a/model/decks/node_ac.sp
+++ b/model/decks/node_ac.sp
@@ -2,7 +2,8 @@
 * Each node is held at its level through a 1 MH inductor, so at 1 MHz it sees only its AC
 * current source. The runner sets the levels and any devices that the drawn core adds. The
 * restore threshold stages' nodes are held by sources: the law carries them as nodes of their
-* own, coupled to the stage outputs.
+* own, coupled to the stage outputs. So is the other half-tail rail in copies B and C, a node
+* of the law too, joined to the rail under test by degen's conductance, which is no capacitance.
 .param vin_level={vdd/2} vout_level={vdd/2} vrail_level={vdd} vnode_level={vdd/2} fstart=1e6
 .csparam fstart_cs={fstart}
 
@@ -15,32 +16,55 @@ vfa fa_b 0 {vout_level}
 lfa fa_b fa 1e6
 vma ma_b 0 {vout_level}
 lma ma_b ma 1e6
-vra ra_b 0 {vrail_level}
-lra ra_b ra 1e6
-xpa in fa ra na 0 vdd 0 fi_stage
-xma in ma ra na 0 vdd 0 fi_stage
+vrap rap_b 0 {vrail_level}
+lrap rap_b rap 1e6
+vram ram_b 0 {vrail_level}
+lram ram_b ram 1e6
+xpa in fa rap na 0 vdd 0 fi_stage
+xma in ma ram na 0 vdd 0 fi_stage
+xja rap ram in in vdd degen
 xrpa fa pa vdd 0 npa restore_probe
 xrma ma mma vdd 0 nma restore_probe
 vnpa npa 0 {vnode_level}
 vnma nma 0 {vnode_level}
-xta 0 ra na vdd 0 rail_driver
+xta 0 rap ram na vdd 0 rail_driver
 ifa 0 fa dc 0 ac 1
 
-* copy B: AC current into the shared rail
+* copy B: AC current into the P stage's rail
 vfb fb_b 0 {vout_level}
 lfb fb_b fb 1e6
 vmb mb_b 0 {vout_level}
 lmb mb_b mb 1e6
-vrb rb_b 0 {vrail_level}
-lrb rb_b rb 1e6
-xpb in fb rb nb 0 vdd 0 fi_stage
-xmb in mb rb nb 0 vdd 0 fi_stage
+vrbp rbp_b 0 {vrail_level}
+lrbp rbp_b rbp 1e6
+vrbm rbm 0 {vrail_level}
+xpb in fb rbp nb 0 vdd 0 fi_stage
+xmb in mb rbm nb 0 vdd 0 fi_stage
+xjb rbp rbm in in vdd degen
 xrpb fb pb vdd 0 npb restore_probe
 xrmb mb mmb vdd 0 nmb restore_probe
 vnpb npb 0 {vnode_level}
 vnmb nmb 0 {vnode_level}
-xtb 0 rb nb vdd 0 rail_driver
-irb 0 rb dc 0 ac 1
+xtb 0 rbp rbm nb vdd 0 rail_driver
+irb 0 rbp dc 0 ac 1
+
+* copy C: AC current into the M stage's rail
+vfc fc_b 0 {vout_level}
+lfc fc_b fc 1e6
+vmc mc_b 0 {vout_level}
+lmc mc_b mc 1e6
+vrcp rcp 0 {vrail_level}
+vrcm rcm_b 0 {vrail_level}
+lrcm rcm_b rcm 1e6
+xpc in fc rcp nc 0 vdd 0 fi_stage
+xmc in mc rcm nc 0 vdd 0 fi_stage
+xjc rcp rcm in in vdd degen
+xrpc fc pc vdd 0 npc restore_probe
+xrmc mc mmc vdd 0 nmc restore_probe
+vnpc npc 0 {vnode_level}
+vnmc nmc 0 {vnode_level}
+xtc 0 rcp rcm nc vdd 0 rail_driver
+irc 0 rcm dc 0 ac 1
 
 .control
 set num_threads=1
@@ -48,7 +72,8 @@ set wr_singlescale
 set wr_vecnames
 ac lin 1 $&fstart_cs $&fstart_cs
 let c_stage = real(imag(1 / v(fa)) / (2 * pi * frequency))
-let c_rail = real(imag(1 / v(rb)) / (2 * pi * frequency))
-print c_stage c_rail
-wrdata node_ac.data c_stage c_rail
+let c_rail_p = real(imag(1 / v(rbp)) / (2 * pi * frequency))
+let c_rail_m = real(imag(1 / v(rcm)) / (2 * pi * frequency))
+print c_stage c_rail_p c_rail_m
+wrdata node_ac.data c_stage c_rail_p c_rail_m
 .endc
diff --git a/model/decks/noise.sp b/model/decks/noise.sp
index d407a9e..76e0919 100644
--- a/model/decks/noise.sp
+++ b/model/decks/noise.sp
@@ -1,6 +1,6 @@
 * input pair and restore_inv noise at their operating points
-* The pair: both stage outputs held at the restore trip, the shared rail set by the rail pfet as
-* in the rising phase; hdiff gives 1 V per nA of the difference of the two stage currents.
+* The pair: both stage outputs held at the restore trip, the half-tail rails set by the rail
+* pfets and joined by degen as in the rising phase; hdiff gives 1 V per nA of the difference of the two stage currents.
 .param vin_level={vdd/2} trip={vdd/2} trip_first={vdd/2} fstop=1e9
 .csparam f_stop={fstop}
 
@@ -13,9 +13,10 @@ vinm inm 0 {vin_level}
 vtrip hold 0 {trip}
 vsensep hold fp 0
 vsensem hold fm 0
-xp inp fp vsp vsn 0 vdd 0 fi_stage
-xm inm fm vsp vsn 0 vdd 0 fi_stage
-xtail 0 vsp vsn vdd 0 rail_driver
+xp inp fp vspp vsn 0 vdd 0 fi_stage
+xm inm fm vspm vsn 0 vdd 0 fi_stage
+xdeg vspp vspm inp inm vdd degen
+xtail 0 vspp vspm vsn vdd 0 rail_driver
 hp diff mid vsensep 1e9
 hm mid 0 vsensem -1e9
 
@@ -29,7 +30,7 @@ set num_threads=1
 set wr_singlescale
 set wr_vecnames
 op
-print v(vsp) i(vsensep) i(vsensem)
+print v(vspp) v(vspm) i(vsensep) i(vsensem)
 noise v(diff) vinp dec 10 1 $&f_stop
 setplot noise1
 wrdata noise_pair.data inoise_spectrum onoise_spectrum
diff --git a/model/decks/phase_chain.sp b/model/decks/phase_chain.sp
index 853ec0c..f78c219 100644
--- a/model/decks/phase_chain.sp
+++ b/model/decks/phase_chain.sp
@@ -14,11 +14,12 @@ vdd vdd 0 {vdd}
 xrp fp p vdd 0 restore_inv
 xrm fm m vdd 0 restore_inv
 xlut p m rail_b vdd 0 cm_lut
-xrail rail_b vsp vsn vdd 0 rail_driver
+xrail rail_b vspp vspm vsn vdd 0 rail_driver
 xout p m rail_b out vdd 0 out_driver
 
 * rails held at their rising-phase levels; out held at mid-supply, its current the charge
-vsp vsp 0 {vdd}
+vspp vspp 0 {vdd}
+vspm vspm 0 {vdd}
 vsn vsn 0 0
 vout out 0 {vdd/2}
 
diff --git a/model/decks/pulse_gain.sp b/model/decks/pulse_gain.sp
index 93dd079..f649ea4 100644
--- a/model/decks/pulse_gain.sp
+++ b/model/decks/pulse_gain.sp
@@ -33,8 +33,8 @@ if period > 0
   let t_stop = ramp_time + segment_count * hold_cycles * period
   * A step of period / 1000, as in the pulse bench.
   let t_step = period / 1000
-  save v(srcp) v(srcm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(xdut.vsp) v(ref)
+  save v(srcp) v(srcm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(xdut.vspp) v(xdut.vspm) v(ref)
   tran $&t_step $&t_stop uic
-  wrdata pulse_gain.data v(srcp) v(srcm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(xdut.vsp) v(ref)
+  wrdata pulse_gain.data v(srcp) v(srcm) v(xdut.p) v(xdut.m) v(xdut.rail_b) v(xdut.vspp) v(xdut.vspm) v(ref)
 end
 .endc
diff --git a/model/decks/rail_edge.sp b/model/decks/rail_edge.sp
index 33a910a..b61f1b8 100644
--- a/model/decks/rail_edge.sp
+++ b/model/decks/rail_edge.sp
@@ -1,5 +1,5 @@
-* charge that the rail_b edges put on the rail and the stage outputs
-* The rail and both stage outputs are held by sources; rail_b falls at fall_at (start of a
+* charge that the rail_b edges put on the half-tail rails and the stage outputs
+* The rails and both stage outputs are held by sources; rail_b falls at fall_at (start of a
 * rising phase, outputs at vss) and rises at rise_at (start of a reset, outputs at out_level).
 * Each charge is the integral of a holding source's current over its edge's window, less the
 * currents that flow before and after it.
@@ -14,15 +14,17 @@ vin in 0 {vdd/2}
 vb rail_b 0 pwl(0 {vdd} {fall_at} {vdd} {fall_at+tedge} 0 {rise_at} 0 {rise_at+tedge} {vdd})
 
 * held nodes; the outputs move from vss to out_level between the edges
-vsp vsp 0 {rail_level}
+vspp vspp 0 {rail_level}
+vspm vspm 0 {rail_level}
 vsn vsn 0 0
 vfp fp 0 pwl(0 0 {(fall_at+rise_at)/2} 0 {(fall_at+rise_at)/2+5n} {out_level})
 vfm fm 0 pwl(0 0 {(fall_at+rise_at)/2} 0 {(fall_at+rise_at)/2+5n} {out_level})
 
 * the blocks on the rail and the stage outputs, as in digota
-xp in fp vsp vsn rail_b vdd 0 fi_stage
-xm in fm vsp vsn rail_b vdd 0 fi_stage
-xrail rail_b vsp vsn vdd 0 rail_driver
+xp in fp vspp vsn rail_b vdd 0 fi_stage
+xm in fm vspm vsn rail_b vdd 0 fi_stage
+xdeg vspp vspm in in vdd degen
+xrail rail_b vspp vspm vsn vdd 0 rail_driver
 xrp fp p vdd 0 restore_inv
 xrm fm m vdd 0 restore_inv
 
@@ -32,5 +34,5 @@ set num_threads=1
 set wr_singlescale
 set wr_vecnames
 tran 0.01n 80n 0 0.01n
-wrdata rail_edge.data i(vsp) i(vfp) i(vfm)
+wrdata rail_edge.data i(vspp) i(vspm) i(vfp) i(vfm)
 .endc
diff --git a/model/digota_model.py b/model/digota_model.py
index a3c56b4..f671118 100644
--- a/model/digota_model.py
+++ b/model/digota_model.py
@@ -1,6 +1,7 @@
 """Discrete-time model of the DIGOTA switching law."""
 
 import bisect
+import itertools
 import json
 import math
 
@@ -11,25 +12,37 @@ DIFFERENCES = sorted({sign * step for sign in (1, -1) for step in
                       (0, 0.25e-3, 0.5e-3, 1e-3, 2e-3, 3e-3, 5e-3, 7.5e-3, 10e-3, 15e-3, 20e-3,
                        30e-3, 50e-3, 75e-3, 100e-3, 150e-3, 200e-3, 250e-3)})
 
-# rail levels at the start of a rising phase, as shares from the input to vdd
+# each rail's level at the start of a rising phase, as a share from its own stage's input to vdd
 RAIL_SHARES = (0.0, 0.25, 0.5, 0.7, 0.85, 0.95, 1.0)
 
 # integration steps per crossing time (rising phase) and per reset fall time
 RISING_STEPS = 200
 RESET_STEPS = 10
 
+# largest step, as a share of the law's fastest time constant there (Law.stable_step): with the
+# rails far apart and a low input, degen conducts some 40 uS at tt and the rails' difference
+# settles in about 1 ns, and a stage output at its rail is tied to it as fast through the pair
+# in triode; both far inside a crossing time's step
+STEP_SHARE = 1.0
+
 # longest rising phase, in crossing times, before a stage counts as never crossing
 LONGEST = 20
 
+# a held input's cycles, at most, until both rails start a rising phase within HELD_SETTLED V of
+# where the cycle before started them
+HELD_CYCLES = 60
+HELD_SETTLED = 1e-4
+
 # the two stage outputs must leave a reset within this of each other, or the phase carries a lead
 RESET_SPREAD = 1e-3
 
-KEYS = ("vdd", "trip", "c_load", "c_stage", "c_rail", "c_threshold", "couplings", "edges", "table", "threshold",
-        "driver", "chain", "noise", "rise_slope")
+KEYS = ("vdd", "trip", "c_load", "c_stage", "c_stages", "c_rails", "c_thresholds", "couplings", "edges", "table",
+        "join", "threshold", "driver", "chain", "noise", "rise_slope")
 
-# the law's nodes, in the order of its state: the shared rail, the stage outputs, the restore
-# threshold stages' nodes
-RAIL, OUT_P, OUT_M, NODE_P, NODE_M = range(5)
+# the law's nodes, in the order of its state: the half-tail rails of the P and M stages, the
+# stage outputs, the restore threshold stages' nodes
+RAIL_P, RAIL_M, OUT_P, OUT_M, NODE_P, NODE_M = range(6)
+NODES = 6
 
 
 class ParameterError(Exception):
@@ -56,8 +69,21 @@ def grid_index(axis, value):
     return low, position - low
 
 
+def multilinear(grid, points):
+    """grid at one point a lane, linear along each axis: points holds (index, share) per axis."""
+    value = 0.0
+    for corner in itertools.product((0, 1), repeat=len(points)):
+        weight, index = 1.0, []
+        for step, (low, share) in zip(corner, points):
+            weight = weight * (share if step else 1 - share)
+            index.append(low + step)
+        value = value + weight * grid[tuple(index)]
+    return value
+
+
 class Stages:
-    """fi_stage and tail currents from the DC tables, trilinear in (input, rail, output)."""
+    """fi_stage currents from the DC tables, trilinear in (input, rail, output); each half tail's
+    current against its own rail's level."""
 
     def __init__(self, table):
         try:
@@ -65,33 +91,70 @@ class Stages:
             shape = (len(self.inputs), len(self.rails), len(self.outs))
             self.grids = {name: np.array(table[name], float).reshape(shape)
                           for name in ("rise_out", "rise_rail", "reset_out", "reset_rail")}
-            self.tail = {"rise": np.array(table["tail_on"], float), "reset": np.array(table["tail_off"], float)}
+            self.tail = {(phase, side): np.array(table[f"tail_{state}_{side}"], float)
+                         for phase, state in (("rise", "on"), ("reset", "off")) for side in ("p", "m")}
         except (KeyError, TypeError, ValueError) as error:
             raise ParameterError(f"stage table: {error}") from error
         # In the rising phase vsn floats, and only the stage nfets charge it: their net current is
         # nil, so the pfets' current, drawn from the rail, is all that reaches the stage output.
         self.grids["rise_out"] = self.grids["rise_rail"]
         if min(shape) < 2 or any(len(tail) != shape[1] for tail in self.tail.values()):
-            raise ParameterError(f"stage table of shape {shape} does not match its tail")
+            raise ParameterError(f"stage table of shape {shape} does not match its tails")
+        # slopes against the rail and the output, for the step bound
+        self.slopes = {(name, axis): np.gradient(grid, coordinates, axis=axis) for name, grid in self.grids.items()
+                       for axis, coordinates in ((1, self.rails), (2, self.outs))}
+        self.tail_slopes = {key: np.gradient(tail, self.rails) for key, tail in self.tail.items()}
 
     def current(self, phase, vin, vrail, vout):
-        """(current into the stage output, current drawn from the rail), each an array over lanes."""
-        i, fi = grid_index(self.inputs, vin)
-        j, fj = grid_index(self.rails, vrail)
-        k, fk = grid_index(self.outs, vout)
-        found = []
-        for name in (f"{phase}_out", f"{phase}_rail"):
-            grid = self.grids[name]
-            value = 0.0
-            for di, wi in ((0, 1 - fi), (1, fi)):
-                for dj, wj in ((0, 1 - fj), (1, fj)):
-                    for dk, wk in ((0, 1 - fk), (1, fk)):
-                        value = value + wi * wj * wk * grid[i + di, j + dj, k + dk]
-            found.append(value)
+        """(current into the stage output, current drawn from its rail), each an array over lanes."""
+        points = (grid_index(self.inputs, vin), grid_index(self.rails, vrail), grid_index(self.outs, vout))
+        return [multilinear(self.grids[name], points) for name in (f"{phase}_out", f"{phase}_rail")]
+
+    def tail_current(self, phase, side, vrail):
+        """Current of side's half tail into its rail."""
+        return np.interp(vrail, self.rails, self.tail[phase, side])
+
+    def conductances(self, phase, side, vin, vrail, vout):
+        """d/dv of (current into the output, current drawn from the rail, half tail's current), as
+        {(current, node): slope} with node "rail" or "out"."""
+        points = (grid_index(self.inputs, vin), grid_index(self.rails, vrail), grid_index(self.outs, vout))
+        found = {(current, node): multilinear(self.slopes[f"{phase}_{current}", axis], points)
+                 for current in ("out", "rail") for node, axis in (("rail", 1), ("out", 2))}
+        found["tail", "rail"] = np.interp(vrail, self.rails, self.tail_slopes[phase, side])
         return found
 
-    def tail_current(self, phase, vrail):
-        return np.interp(vrail, self.rails, self.tail[phase])
+
+class Join:
+    """degen's current from the P rail into the M rail: a part set by each input's gate and the
+    part with both gates off, each from its DC table, linear in the gate level and both rails."""
+
+    def __init__(self, table):
+        try:
+            self.inputs, self.rails = (np.array(table[key], float) for key in ("inputs", "rails"))
+            shape = (len(self.inputs), len(self.rails), len(self.rails))
+            self.parts = {side: np.array(table[side], float).reshape(shape) for side in ("p", "m")}
+            self.off = np.array(table["off"], float).reshape(shape[1:])
+        except (KeyError, TypeError, ValueError) as error:
+            raise ParameterError(f"join table: {error}") from error
+        if min(shape) < 2:
+            raise ParameterError(f"join table of shape {shape}")
+        # slopes against each rail, for the step bound
+        self.slopes = {(name, rail): np.gradient(grid, self.rails, axis=axis + grid.ndim - 2)
+                       for name, grid in (("p", self.parts["p"]), ("m", self.parts["m"]), ("off", self.off))
+                       for rail, axis in (("p", 0), ("m", 1))}
+
+    def current(self, vinp, vinm, vspp, vspm):
+        rails = (grid_index(self.rails, vspp), grid_index(self.rails, vspm))
+        return (multilinear(self.parts["p"], (grid_index(self.inputs, vinp),) + rails)
+                + multilinear(self.parts["m"], (grid_index(self.inputs, vinm),) + rails)
+                + multilinear(self.off, rails))
+
+    def conductances(self, vinp, vinm, vspp, vspm):
+        """(dI / dvspp, dI / dvspm) of the join current."""
+        rails = (grid_index(self.rails, vspp), grid_index(self.rails, vspm))
+        gates = {"p": (grid_index(self.inputs, vinp),), "m": (grid_index(self.inputs, vinm),), "off": ()}
+        return tuple(sum(multilinear(self.slopes[name, rail], gates[name] + rails) for name in gates)
+                     for rail in ("p", "m"))
 
 
 class Threshold:
@@ -106,6 +169,8 @@ class Threshold:
             raise ParameterError(f"threshold table: {error}") from error
         if min(self.grid.shape) < 2:
             raise ParameterError(f"threshold table of shape {self.grid.shape}")
+        self.slopes = [np.gradient(self.grid, axis_values, axis=axis)
+                       for axis, axis_values in enumerate((self.inputs, self.nodes))]
 
     def current(self, vin, vnode):
         i, fi = grid_index(self.inputs, vin)
@@ -114,15 +179,25 @@ class Threshold:
         return ((1 - fi) * ((1 - fk) * grid[i, k] + fk * grid[i, k + 1])
                 + fi * ((1 - fk) * grid[i + 1, k] + fk * grid[i + 1, k + 1]))
 
+    def conductances(self, vin, vnode):
+        """(dI / dvin, dI / dvnode) of the current into the node."""
+        points = (grid_index(self.inputs, vin), grid_index(self.nodes, vnode))
+        return tuple(multilinear(slope, points) for slope in self.slopes)
+
 
 def capacitance(parameters):
     """Maxwell capacitance matrix of the law's nodes: each node's total on the diagonal, less
-    each coupling between two of them off it."""
+    each coupling between two of them off it; each side's nodes as the drawn core has them."""
     couplings = parameters["couplings"]
-    matrix = np.diag([parameters["c_rail"], parameters["c_stage"], parameters["c_stage"],
-                      parameters["c_threshold"], parameters["c_threshold"]])
-    for a, b, name in ((RAIL, OUT_P, "rail_stage"), (RAIL, OUT_M, "rail_stage"), (OUT_P, OUT_M, "stage_stage"),
-                       (OUT_P, NODE_P, "stage_threshold"), (OUT_M, NODE_M, "stage_threshold")):
+    try:
+        matrix = np.diag([parameters["c_rails"]["p"], parameters["c_rails"]["m"], parameters["c_stages"]["p"],
+                          parameters["c_stages"]["m"], parameters["c_thresholds"]["p"], parameters["c_thresholds"]["m"]])
+    except (KeyError, TypeError) as error:
+        raise ParameterError(f"node capacitances: {error}") from error
+    for a, b, name in ((RAIL_P, RAIL_M, "rail_rail"), (RAIL_P, OUT_P, "rail_stage_p"), (RAIL_M, OUT_M, "rail_stage_m"),
+                       (RAIL_P, OUT_M, "rail_p_stage_m"), (RAIL_M, OUT_P, "rail_m_stage_p"),
+                       (OUT_P, OUT_M, "stage_stage"),
+                       (OUT_P, NODE_P, "stage_threshold_p"), (OUT_M, NODE_M, "stage_threshold_m")):
         matrix[a, b] = matrix[b, a] = -couplings[name]
     # a node's total holds its couplings: the rest goes to nodes that the law holds
     held = np.diag(matrix) - np.sum(np.abs(matrix - np.diag(np.diag(matrix))), axis=1)
@@ -132,27 +207,55 @@ def capacitance(parameters):
 
 
 class Law:
-    """C dv/dt = I(v) on the rail, the stage outputs and the threshold nodes."""
+    """C dv/dt = I(v) on the two half-tail rails, the stage outputs and the threshold nodes.
+
+    Each rail takes its half tail's current, gives its stage's draw, and passes the join current
+    to the other rail through degen: C_rail dv_P/dt = I_tP - I_P - I_j, C_rail dv_M/dt = I_tM - I_M + I_j.
+    """
 
     def __init__(self, parameters):
         self.stages = Stages(parameters["table"])
+        self.join = Join(parameters["join"])
         self.threshold = Threshold(parameters["threshold"])
         try:
             self.inverse = np.linalg.inv(capacitance(parameters))
             edges = parameters["edges"]
-            # rail_b's edges move every node at once: the charge that each puts on the rail and
+            # rail_b's edges move every node at once: the charge that each puts on each rail and
             # on each stage output, through the capacitance matrix
-            self.steps = {name: self.inverse @ np.array([edges[name]["rail"], edges[name]["stage"],
-                                                         edges[name]["stage"], 0.0, 0.0])
+            self.steps = {name: self.inverse @ np.array([edges[name]["rail_p"], edges[name]["rail_m"],
+                                                         edges[name]["stage_p"], edges[name]["stage_m"], 0.0, 0.0])
                           for name in ("fall", "rise")}
         except (KeyError, TypeError, np.linalg.LinAlgError) as error:
             raise ParameterError(f"capacitances: {error}") from error
 
+    def stable_step(self, phase, vinp, vinm, state):
+        """Largest step on each lane: STEP_SHARE over the law's fastest rate there.
+
+        The rate is bounded by the largest row sum of |dI_i / dv_j| / C_i (Gershgorin), the
+        slopes from the tables: each rail's half tail, stage draw and join, each stage output's
+        pair, each threshold node's stage.
+        """
+        vspp, vspm, fp, fm, node_p, node_m = state
+        join_p, join_m = self.join.conductances(vinp, vinm, vspp, vspm)
+        rows = []
+        for side, vin, rail, out, node, sign in (("p", vinp, vspp, fp, node_p, -1), ("m", vinm, vspm, fm, node_m, 1)):
+            slope = self.stages.conductances(phase, side, vin, rail, out)
+            own, other = (join_p, join_m) if side == "p" else (join_m, join_p)
+            rows.append(np.abs(slope["tail", "rail"] - slope["rail", "rail"] + sign * own) + np.abs(other)
+                        + np.abs(slope["rail", "out"]))
+            rows.append(np.abs(slope["out", "out"]) + np.abs(slope["out", "rail"]))
+            rows.append(np.sum(np.abs(self.threshold.conductances(out, node)), axis=0))
+        elastance = np.diag(self.inverse)[[RAIL_P, OUT_P, NODE_P, RAIL_M, OUT_M, NODE_M]]
+        rate = np.max(np.array(rows) * elastance[:, None], axis=0)
+        return STEP_SHARE / np.maximum(rate, 1e-30)
+
     def derivatives(self, phase, vinp, vinm, state):
-        vsp, fp, fm, node_p, node_m = state
-        out_p, draw_p = self.stages.current(phase, vinp, vsp, fp)
-        out_m, draw_m = self.stages.current(phase, vinm, vsp, fm)
-        currents = np.array([self.stages.tail_current(phase, vsp) - draw_p - draw_m, out_p, out_m,
+        vspp, vspm, fp, fm, node_p, node_m = state
+        out_p, draw_p = self.stages.current(phase, vinp, vspp, fp)
+        out_m, draw_m = self.stages.current(phase, vinm, vspm, fm)
+        join = self.join.current(vinp, vinm, vspp, vspm)
+        currents = np.array([self.stages.tail_current(phase, "p", vspp) - draw_p - join,
+                             self.stages.tail_current(phase, "m", vspm) - draw_m + join, out_p, out_m,
                              self.threshold.current(fp, node_p), self.threshold.current(fm, node_m)])
         return self.inverse @ currents
 
@@ -162,8 +265,9 @@ class Law:
 
 
 def integrate(law, phase, vinp, vinm, state, step, finished):
-    """Heun steps on every lane until finished(time, state, old, step) says each lane is done.
+    """Heun steps on every lane until finished(time, state, old, steps) says each lane is done.
 
+    Each lane's step is step, or less where the law moves faster (Law.stable_step).
     finished returns a mask of lanes that end in this step; those keep their state and time, and
     only the lanes still running are stepped.
     """
@@ -173,13 +277,15 @@ def integrate(law, phase, vinp, vinm, state, step, finished):
     while np.any(running):
         live = np.nonzero(running)[0]
         now, inp, inm = state[:, live], vinp[live], vinm[live]
+        steps = np.zeros(lanes)
+        steps[live] = np.minimum(step, law.stable_step(phase, inp, inm, now))
         slope = law.derivatives(phase, inp, inm, now)
-        guess = now + step * slope
+        guess = now + steps[live] * slope
         new = state.copy()
-        new[:, live] = now + step / 2 * (slope + law.derivatives(phase, inp, inm, guess))
+        new[:, live] = now + steps[live] / 2 * (slope + law.derivatives(phase, inp, inm, guess))
         old, state = state, new
-        time = time + step * running
-        running &= ~finished(time, state, old, step)
+        time = time + steps
+        running &= ~finished(time, state, old, steps)
     return time, state
 
 
@@ -203,68 +309,28 @@ class Crossings:
             now, before = state[node], old[node]
             fresh = self.past(now) & np.isnan(self.times[row])
             share = (self.trip - before[fresh]) / (now[fresh] - before[fresh])
-            self.times[row, fresh] = time[fresh] - step + share * step
+            self.times[row, fresh] = time[fresh] - step[fresh] + share * step[fresh]
         return np.max(self.times, axis=0)
 
 
-class PhaseMap:
-    """One limit cycle of the law, integrated on a grid of (vinm, vinp - vinm, rail at the start).
+class Cycle:
+    """One limit cycle of the law on every lane, from a given state.
 
-    Rising phase: rail_b's falling edge moves every node, the rail pfet feeds the shared rail,
-    the stages ramp from the reset level, each threshold node falls through its trip as its
-    stage output drives it, and the phase ends end_delay after the later one. Reset phase:
-    rail_b's rising edge moves every node, the rail floats, the reset devices pull both outputs
-    down, and the next rising phase starts start_delay after the later threshold node is back up
-    through its trip. The stage outputs and threshold nodes at the end of a reset must not
-    depend on where they started (no lead carried); the rail does, and is the state that the
-    map carries from cycle to cycle.
+    Rising phase: rail_b's falling edge moves every node, each half tail feeds its rail, the join
+    passes current between the rails as they part, the stages ramp from the reset level, each
+    threshold node falls through its trip as its stage output drives it, and the phase ends
+    end_delay after the later one. Reset phase: rail_b's rising edge moves every node, the rails
+    float, joined, the reset devices pull both outputs down, and the next rising phase starts
+    start_delay after the later threshold node is back up through its trip. The stage outputs
+    and threshold nodes at the end of a reset must not depend on where they started (no lead
+    carried); the rails do, and are the state carried from cycle to cycle.
     """
 
     def __init__(self, parameters):
         self.parameters = parameters
         self.law = Law(parameters)
         self.stages = self.law.stages
-        vdd, trip = parameters["vdd"], parameters["trip"]
-        inputs = self.stages.inputs
-        crossing = trip / parameters["rise_slope"]
-        grid = [(vinm, difference, share) for vinm in inputs for difference in DIFFERENCES for share in RAIL_SHARES]
-        vinm = np.array([point[0] for point in grid])
-        vinp = vinm + np.array([point[1] for point in grid])
-        vsp = vinm + (vdd - vinm) * np.array([point[2] for point in grid])
-        inside = (vinp >= inputs[0]) & (vinp <= inputs[-1])
-        vinm, vinp, vsp = vinm[inside], vinp[inside], vsp[inside]
-
-        # two cycles from every grid point: the first from outputs at vss and threshold nodes at
-        # vdd, the second from where the first reset left them; the reset must forget its start,
-        # so both end alike
-        low, high = np.zeros_like(vsp), np.full_like(vsp, vdd)
-        first = self.one_cycle(vinp, vinm, np.array([vsp, low, low, high, high]), crossing)
-        second = self.one_cycle(vinp, vinm, np.array([vsp] + list(first["end"][1:])), crossing)
-        valid = first["valid"] & second["valid"]
-        lead = np.max(np.abs(second["end"][1:, valid] - first["end"][1:, valid]))
-        if lead > RESET_SPREAD:
-            raise ParameterError(f"stage nodes leave the reset {1e3 * lead:.3g} mV off the previous cycle's level: "
-                                 "the phase carries a lead")
-        rising, length, reset, end = (second[key] for key in ("crossings", "length", "reset", "end"))
-
-        shape = (len(inputs), len(DIFFERENCES), len(RAIL_SHARES))
-
-        def gridded(values):
-            full = np.full(inside.shape, np.nan)
-            full[inside] = np.where(valid, values, np.nan)
-            return full.reshape(shape)
-
-        self.floor = float(np.mean(end[OUT_P:OUT_M + 1, valid]))
-        self.axes = (inputs, np.array(DIFFERENCES), np.array(RAIL_SHARES))
-        self.figures = {
-            "dt": gridded(rising.times[0] - rising.times[1]),
-            "first": gridded(np.nanmin(rising.times, axis=0)),
-            "last": gridded(np.nanmax(rising.times, axis=0)),
-            "rise": gridded(length),
-            "reset": gridded(reset),
-            "rail": gridded((end[0] - vinm) / np.maximum(vdd - vinm, 1e-9)),
-        }
-        self.crossing = float(np.nanmean(self.cycle(vdd / 2, 0.0, self.rail_fixed_point(vdd / 2, 0.0))["first"]))
+        self.crossing = parameters["trip"] / parameters["rise_slope"]
 
     def one_cycle(self, vinp, vinm, state, crossing):
         """A rising phase and the reset after it, on every lane, from the given start."""
@@ -290,19 +356,92 @@ class PhaseMap:
             late = resetting.update(time, state, old, step)
             return (~np.isnan(late) & (time >= late + chain["start_delay"])) | (time > LONGEST * crossing)
 
-        fall = self.parameters["trip"] / (self.reset_slope(vinm, state[RAIL]) + 1e-30)
+        fall = self.parameters["trip"] / (self.reset_slope(vinm, state[RAIL_M]) + 1e-30)
         reset, end = integrate(law, "reset", vinp, vinm, state, float(np.median(fall)) / RESET_STEPS, reset_done)
         fell = ~np.any(np.isnan(resetting.times), axis=0)
         return {"crossings": rising, "length": length, "reset": reset, "end": end, "valid": crossed & fell}
 
-    def reset_slope(self, vinm, vsp):
-        current, _ = self.stages.current("reset", vinm, vsp, np.full_like(vinm, self.parameters["trip"]))
+    def reset_slope(self, vinm, vspm):
+        current, _ = self.stages.current("reset", vinm, vspm, np.full_like(vinm, self.parameters["trip"]))
         return -current / self.parameters["c_stage"]
 
-    def cycle(self, vinm, difference, share):
-        """Every map figure at one point, trilinear; a point outside the map fails."""
+
+def held_crossings(parameters, vinm, vinp):
+    """t_P - t_M at the threshold nodes with each lane's inputs held: the law carried from cycle
+    to cycle, from rails halfway between each input and vdd, until both rails start a rising
+    phase where the cycle before started them (to HELD_SETTLED); no map, so nothing is
+    interpolated."""
+    cycle = Cycle(parameters)
+    vdd = parameters["vdd"]
+    vinm, vinp = np.asarray(vinm, float), np.asarray(vinp, float)
+    low, high = np.zeros_like(vinm), np.full_like(vinm, vdd)
+    state = np.array([(vinp + vdd) / 2, (vinm + vdd) / 2, low, low, high, high])
+    for _ in range(HELD_CYCLES):
+        found = cycle.one_cycle(vinp, vinm, state, cycle.crossing)
+        if not np.all(found["valid"]):
+            raise ParameterError(f"no limit cycle at held inputs {vinp[~found['valid']]} and {vinm[~found['valid']]} V")
+        moved = np.max(np.abs(found["end"][:OUT_P] - state[:OUT_P]))
+        state = found["end"]
+        if moved < HELD_SETTLED:
+            return found["crossings"].times[0] - found["crossings"].times[1]
+    raise ParameterError(f"the rails still move {1e3 * moved:.3g} mV a cycle after {HELD_CYCLES} cycles at held inputs")
+
+
+class PhaseMap(Cycle):
+    """Cycle on a grid of (vinm, vinp - vinm, P rail at the start, M rail at the start), each rail
+    as a share from its own stage's input to vdd, for the follower to read between points."""
+
+    def __init__(self, parameters):
+        super().__init__(parameters)
+        vdd, trip = parameters["vdd"], parameters["trip"]
+        inputs = self.stages.inputs
+        crossing = trip / parameters["rise_slope"]
+        grid = np.array(list(itertools.product(inputs, DIFFERENCES, RAIL_SHARES, RAIL_SHARES)))
+        vinm = grid[:, 0]
+        vinp = vinm + grid[:, 1]
+        inside = (vinp >= inputs[0]) & (vinp <= inputs[-1])
+        vinm, vinp, grid = vinm[inside], vinp[inside], grid[inside]
+        vspp = vinp + (vdd - vinp) * grid[:, 2]
+        vspm = vinm + (vdd - vinm) * grid[:, 3]
+
+        # two cycles from every grid point: the first from outputs at vss and threshold nodes at
+        # vdd, the second from where the first reset left them; the reset must forget its start,
+        # so both end alike
+        low, high = np.zeros_like(vspp), np.full_like(vspp, vdd)
+        first = self.one_cycle(vinp, vinm, np.array([vspp, vspm, low, low, high, high]), crossing)
+        second = self.one_cycle(vinp, vinm, np.array([vspp, vspm] + list(first["end"][OUT_P:])), crossing)
+        valid = first["valid"] & second["valid"]
+        lead = np.max(np.abs(second["end"][OUT_P:, valid] - first["end"][OUT_P:, valid]))
+        if lead > RESET_SPREAD:
+            raise ParameterError(f"stage nodes leave the reset {1e3 * lead:.3g} mV off the previous cycle's level: "
+                                 "the phase carries a lead")
+        rising, length, reset, end = (second[key] for key in ("crossings", "length", "reset", "end"))
+
+        shape = (len(inputs), len(DIFFERENCES), len(RAIL_SHARES), len(RAIL_SHARES))
+
+        def gridded(values):
+            full = np.full(inside.shape, np.nan)
+            full[inside] = np.where(valid, values, np.nan)
+            return full.reshape(shape)
+
+        self.floor = float(np.mean(end[OUT_P:OUT_M + 1, valid]))
+        self.axes = (inputs, np.array(DIFFERENCES), np.array(RAIL_SHARES), np.array(RAIL_SHARES))
+        self.figures = {
+            "dt": gridded(rising.times[0] - rising.times[1]),
+            "first": gridded(np.nanmin(rising.times, axis=0)),
+            "last": gridded(np.nanmax(rising.times, axis=0)),
+            "rise": gridded(length),
+            "reset": gridded(reset),
+            "rail_p": gridded((end[RAIL_P] - vinp) / np.maximum(vdd - vinp, 1e-9)),
+            "rail_m": gridded((end[RAIL_M] - vinm) / np.maximum(vdd - vinm, 1e-9)),
+        }
+        self.crossing = float(np.nanmean(self.cycle(vdd / 2, 0.0, self.rail_fixed_point(vdd / 2, 0.0))["first"]))
+
+    def cycle(self, vinm, difference, shares):
+        """Every map figure at one point, shares the P and M rails' at the start, linear along each
+        axis; a point outside the map fails."""
         point, weights = [], []
-        for axis, value in zip(self.axes, (vinm, difference, share)):
+        for axis, value in zip(self.axes, (vinm, difference, *shares)):
             if not axis[0] <= value <= axis[-1]:
                 raise ParameterError(f"{value:.4g} outside the phase map's {axis[0]:.4g} to {axis[-1]:.4g}")
             low = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
@@ -310,7 +449,7 @@ class PhaseMap:
             weights.append((value - axis[low]) / (axis[low + 1] - axis[low]))
         found = {}
         for name, grid in self.figures.items():
-            block = grid[point[0]:point[0] + 2, point[1]:point[1] + 2, point[2]:point[2] + 2]
+            block = grid[tuple(slice(low, low + 2) for low in point)]
             for weight in weights:
                 block = block[0] * (1 - weight) + block[1] * weight
             if np.isnan(block):
@@ -319,11 +458,16 @@ class PhaseMap:
         return found
 
     def rail_fixed_point(self, vinm, difference, cycles=20):
-        """The rail share that repeats from cycle to cycle at a held input."""
-        share = 1.0
+        """The rails' shares that repeat from cycle to cycle at a held input."""
+        shares = (1.0, 1.0)
         for _ in range(cycles):
-            share = min(max(self.cycle(vinm, difference, share)["rail"], 0.0), 1.0)
-        return share
+            shares = next_shares(self.cycle(vinm, difference, shares))
+        return shares
+
+
+def next_shares(cycle):
+    """The rails' shares at the start of the next cycle, from where this cycle's reset left them."""
+    return tuple(min(max(cycle[name], 0.0), 1.0) for name in ("rail_p", "rail_m"))
 
 
 class Driver:
@@ -373,12 +517,12 @@ class Follower:
         """Waveform columns as the transistor benches write them, from t = 0 to stop."""
         vdd = self.parameters["vdd"]
         out = vdd / 2 if out is None else out
-        share = self.map.rail_fixed_point(out, 0.0)
+        shares = self.map.rail_fixed_point(out, 0.0)
         time, edge = 0.0, 1e-9
         points = []
         while time < stop:
             vinp, vinm = source(time), out
-            cycle = self.map.cycle(vinm, vinp - vinm, share)
+            cycle = self.map.cycle(vinm, vinp - vinm, shares)
             dt = cycle["dt"] + self.jitter * self.random.standard_normal()
             charge = self.driver.pulse(dt, out) + self.driver.idle(out, cycle)
             begin = time + cycle["first"]
@@ -389,7 +533,7 @@ class Follower:
                        (rise, after, 0.0), (rise + edge, after, vdd)]
             time = rise + cycle["reset"]
             points.append((time - edge, after, vdd))
-            out, share = after, min(max(cycle["rail"], 0.0), 1.0)
+            out, shares = after, next_shares(cycle)
         times = np.array([point[0] for point in points])
         return {
             "time": times,
@@ -407,8 +551,8 @@ class Follower:
 def open_loop_current(follower, difference, vout):
     """Mean output current of the open loop: inputs mid-supply + difference and mid-supply, out held."""
     vinm = follower.parameters["vdd"] / 2
-    share = follower.map.rail_fixed_point(vinm, difference)
-    cycle = follower.map.cycle(vinm, difference, share)
+    shares = follower.map.rail_fixed_point(vinm, difference)
+    cycle = follower.map.cycle(vinm, difference, shares)
     charge = follower.driver.pulse(cycle["dt"], vout) + follower.driver.idle(vout, cycle)
     return charge / (cycle["rise"] + cycle["reset"])
 
diff --git a/model/pulse_gain.py b/model/pulse_gain.py
index 1d63cd9..1862562 100644
--- a/model/pulse_gain.py
+++ b/model/pulse_gain.py
@@ -1,4 +1,4 @@
-"""The pulse-gain bench: pulse width per mV, transistors against the model, then with the rail doubled.
+"""The pulse-gain bench: pulse width per mV, transistors against the model, then with the rails doubled.
 
     python3 model/pulse_gain.py       (run by signoff as the command bench pulse_gain)
 """
@@ -33,11 +33,12 @@ LEAST_CYCLES = 4
 # sides of the three kit capacitors that give the kit's capacitance against side, in um
 KIT_SIDES = (4.0, 8.0, 16.0)
 
-# the capacitor that doubles the rail: its instance and the drawn core's nets that it joins
+# the capacitors that double the half-tail rails: their instance and the drawn core's nets that
+# each joins, one on each rail
 KIT_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
-RAIL, GROUND = "vsp", "vss"
+RAILS, GROUND = blocks.RAILS, "vss"
 
-# the model's C_rail with the capacitor over without it; the capacitor is sized to double it
+# each rail's C_rail in the model with its capacitor over without it; each is sized to double it
 RAIL_RATIO = (1.9, 2.1)
 
 
@@ -66,16 +67,21 @@ def transistor_slopes(where):
 
 
 def model_slopes(parameters):
-    """The same slopes from the model's phase map, each width with the rail at its fixed point."""
-    phase_map = digota_model.PhaseMap(parameters)
+    """The same slopes from the model's law at the same held inputs, each carried from cycle to
+    cycle until its rails repeat, each crossing difference through the restore chain to p and m.
+
+    The held inputs are integrated directly: the phase map that the follower reads costs
+    some 15 minutes at ss, 0 C, twice in this bench.
+    """
     middle = parameters["vdd"] / 2
-    slopes = {}
-    for name, level in LEVELS_MV.items():
-        points = [(difference, digota_model.held_width(phase_map, middle + 1e-3 * (level - difference / 2),
-                                                       1e-3 * difference))
-                  for difference in DIFFERENCES_MV]
-        slopes[name] = width_slope(points)
-    return slopes
+    held = segments()
+    vinm = [middle + 1e-3 * (level - difference / 2) for level, difference in held]
+    vinp = [middle + 1e-3 * (level + difference / 2) for level, difference in held]
+    crossings = digota_model.held_crossings(parameters, vinm, vinp)
+    widths = {}
+    for (level, difference), dt in zip(held, crossings):
+        widths.setdefault(level, []).append((difference, digota_model.restored(parameters, float(dt))))
+    return {name: width_slope(widths[level]) for name, level in LEVELS_MV.items()}
 
 
 def kit_side(where, target):
@@ -95,8 +101,8 @@ def kit_side(where, target):
     return round(min(roots), 2)
 
 
-def rail_doubled(netlist, path, side):
-    """A copy of the drawn core's netlist with the kit capacitor from the rail to vss."""
+def rail_doubled(netlist, path, sides):
+    """A copy of the drawn core's netlist with a kit capacitor from each rail to vss, sides by rail's side."""
     with open(netlist) as handle:
         lines = handle.read().splitlines()
     starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "digota"]]
@@ -105,9 +111,12 @@ def rail_doubled(netlist, path, side):
     ports = lines[starts[0]].split()[2:]
     ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
     body = " ".join(lines[starts[0]:ends[0] if ends else len(lines)]).split()
-    if not ends or GROUND not in ports or RAIL not in body:
-        raise blocks.ParameterError(f"{netlist}: digota has no {GROUND} port, no net {RAIL} or no end")
-    lines.insert(ends[0], f"xrail_doubled {RAIL} {GROUND} {KIT_CAPACITOR} w={side} l={side}")
+    missing = [rail for rail in RAILS.values() if rail not in body]
+    if not ends or GROUND not in ports or missing:
+        raise blocks.ParameterError(f"{netlist}: digota has no {GROUND} port, no end or no net {', '.join(missing)}")
+    for side, rail in RAILS.items():
+        lines.insert(ends[0], f"x{rail}_doubled {rail} {GROUND} {KIT_CAPACITOR} w={sides[side]} l={sides[side]}")
+        ends[0] += 1
     with open(path, "w") as handle:
         handle.write("\n".join(lines) + "\n")
 
@@ -125,25 +134,28 @@ def compare(figures, suffix):
 
 
 def measure(where, suffix):
-    """Block benches, model and transistor slopes on the netlist of where; the model's C_rail."""
+    """Block benches, model and transistor slopes on the netlist of where; the model's C_rail of each rail."""
     parameters = blocks.measure(where)
     blocks.write(parameters, os.path.join(where["dir"], "parameters.json"))
-    figures = {f"c_rail{suffix}_ff": 1e15 * parameters["c_rail"]}
+    rails = {side: parameters["c_rails"][side] for side in RAILS}
+    figures = {f"c_rail_{side}{suffix}_ff": 1e15 * value for side, value in rails.items()}
     for source, slopes in (("model", model_slopes(parameters)), ("tran", transistor_slopes(where))):
         figures.update({f"ns_per_mv_{source}_{name}{suffix}": value for name, value in slopes.items()})
-    return figures, parameters["c_rail"]
+    return figures, rails
 
 
 def rail_shifts(figures):
-    """The shift of each slope, in %, that the kit capacitor makes, and the worst model miss in points.
+    """The shift of each slope, in %, that the kit capacitors make, and the worst model miss in points.
 
-    The capacitor must double the model's C_rail: a copy that did not reach the model's node bench
-    would leave its shift at nil and read as a model that ignores the rail.
+    Each capacitor must double its rail's C_rail in the model: a copy that did not reach the
+    model's node bench would leave its shift at nil and read as a model that ignores the rails.
     """
-    ratio = figures["c_rail_rail2_ff"] / figures["c_rail_ff"]
-    if not RAIL_RATIO[0] <= ratio <= RAIL_RATIO[1]:
-        raise MeasureError(f"the kit capacitor takes the model's C_rail by {ratio:.3g}, not about 2")
-    shifts = {"rail_ratio": ratio}
+    shifts = {}
+    for side in RAILS:
+        ratio = figures[f"c_rail_{side}_rail2_ff"] / figures[f"c_rail_{side}_ff"]
+        if not RAIL_RATIO[0] <= ratio <= RAIL_RATIO[1]:
+            raise MeasureError(f"the kit capacitor takes the model's C_rail of rail {side} by {ratio:.3g}, not about 2")
+        shifts[f"rail_ratio_{side}"] = ratio
     misses = []
     for name in LEVELS_MV:
         for source in ("tran", "model"):
@@ -158,19 +170,20 @@ def main():
     try:
         where = spice.corner()
         print("pulse_gain: drawn core", file=sys.stderr)
-        figures, rail = measure(where, "")
+        figures, rails = measure(where, "")
 
-        # the same with the kit capacitor of the model's own C_rail on the rail, in a copy of the netlist
-        side = kit_side(where, rail)
+        # the same with a kit capacitor of the model's own C_rail on each rail, in a copy of the netlist
+        sides = {side: kit_side(where, value) for side, value in rails.items()}
         doubled = dict(where, dir=os.path.join(where["dir"], "rail2"), netlist=os.path.join(where["dir"], "rail2.spice"))
         os.makedirs(doubled["dir"], exist_ok=True)
-        rail_doubled(where["netlist"], doubled["netlist"], side)
-        print(f"pulse_gain: rail doubled, kit capacitor {side} x {side} um", file=sys.stderr)
+        rail_doubled(where["netlist"], doubled["netlist"], sides)
+        print("pulse_gain: rails doubled, kit capacitors " + ", ".join(f"{side} {value} x {value} um" for side, value in sides.items()),
+              file=sys.stderr)
         found, _ = measure(doubled, "_rail2")
         figures.update(found)
-        figures["kit_side_um"] = side
+        figures.update({f"kit_side_{side}_um": value for side, value in sides.items()})
 
-        # agreement and the shift that doubling the rail makes, at each level
+        # agreement and the shift that doubling the rails makes, at each level
         figures["error_pct"] = compare(figures, "")
         figures["error_rail2_pct"] = compare(figures, "_rail2")
         figures.update(rail_shifts(figures))
diff --git a/tests/faults/pulldown_decade.patch b/tests/faults/pulldown_decade.patch
index 2eb6758..c231fa1 100644
--- a/tests/faults/pulldown_decade.patch
+++ b/tests/faults/pulldown_decade.patch
@@ -1,16 +1,15 @@
-Deliberate test bug: the output pull-down's current-setting nfet drawn at 0.42 um in place of
-3.5 um, a slip of nearly a decade (0.35 um, the decade itself, is under the kit's least width).
-The pull-down then carries about an eighth of its current, and the model follower's falling
-200 mV step at tt no longer settles within its hold, so the model bench prints no falling slew:
-the model_slew_fall_typical row must fail with this patch applied.
+Deliberate test bug: the output pull-down's current-setting nfet drawn at 0.62 um in place of
+6.24 um, a decade short. The pull-down then carries about a tenth of its current, and the model
+follower's falling 200 mV step at tt slews at about a tenth of its rate, under the 2 V/ms that
+the model_slew_fall_typical row asks for: the row must fail with this patch applied.
 
 --- a/cells/out_driver.spice
 +++ b/cells/out_driver.spice
-@@ -32,6 +32,6 @@
- 
- * pull-down: current set by xmnd1, 58 nA at ss, 0 C and 637 nA at tt with out at vdd/2; wider
- * gains slew but overshoots the 10 mV steps at mid-supply + 50 mV at ss, 0 C (W = 4: 144 %)
--xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
-+xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
- xmnd2 out m nd vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.02 as=1.02 pd=7.58 ps=7.58
+@@ -39,6 +39,6 @@
+ * an nfet at that length gains on the L = 4 tail from ss, 0 C to tt about as the pull-up pfet
+ * does (x 21.8 against the tail's x 20.6, DC per um); at L = 0.5 it gained x 12.9 only.
+ * Widths 6.24 and 3.12 (baseline 2/0.5 and 3.5/0.5), 1.2x those that balanced G down with G up.
+-xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.24 l=0.25 ad=1.81 as=1.81 pd=13.06 ps=13.06
++xmnd1 nd dn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.25 ad=0.18 as=0.18 pd=1.82 ps=1.82
+ xmnd2 out pb nd vss sky130_fd_pr__nfet_01v8_lvt w=3.12 l=0.5 ad=0.9 as=0.9 pd=6.82 ps=6.82
  .ends
diff --git a/tests/test_model.py b/tests/test_model.py
index 84d7fad..c497d87 100644
--- a/tests/test_model.py
+++ b/tests/test_model.py
@@ -117,14 +117,77 @@ def test_parameter_file_without_a_key_fails(tmp_path):
         digota_model.load(str(path))
 
 
+def stage_table(tail_p=(0.0, 0.0), tail_m=(0.0, 0.0)):
+    """A 2 x 2 x 2 stage table with no stage current and the given half tails on the rails 0 and 0.5 V."""
+    return {"inputs": [0.2, 0.3], "rails": [0.0, 0.5], "outs": [0.0, 0.5],
+            "rise_out": [0.0] * 8, "rise_rail": [0.0] * 8, "reset_out": [0.0] * 8, "reset_rail": [0.0] * 8,
+            "tail_on_p": list(tail_p), "tail_on_m": list(tail_m), "tail_off_p": [0.0, 0.0], "tail_off_m": [0.0, 0.0]}
+
+
 def test_stage_table_of_the_wrong_shape_fails():
-    table = {"inputs": [0.2, 0.3], "rails": [0.0, 0.5], "outs": [0.0, 0.5],
-             "rise_out": [0.0] * 7, "rise_rail": [0.0] * 8, "reset_out": [0.0] * 8, "reset_rail": [0.0] * 8,
-             "tail_on": [1e-9, 0.0], "tail_off": [0.0, 0.0]}
+    table = stage_table()
+    table["rise_out"] = [0.0] * 7
     with pytest.raises(digota_model.ParameterError):
         digota_model.Stages(table)
 
 
+def test_half_tail_of_the_wrong_length_fails():
+    table = stage_table()
+    table["tail_on_m"] = [0.0] * 3
+    with pytest.raises(digota_model.ParameterError):
+        digota_model.Stages(table)
+
+
+def test_each_half_tail_against_its_own_rail():
+    print("half tails: P 10 nA and M 6 nA at 0 V, both nil at 0.5 V")
+    stages = digota_model.Stages(stage_table(tail_p=(10e-9, 0.0), tail_m=(6e-9, 0.0)))
+    assert stages.tail_current("rise", "p", np.array([0.1]))[0] == pytest.approx(8e-9)
+    assert stages.tail_current("rise", "m", np.array([0.4]))[0] == pytest.approx(1.2e-9)
+    assert stages.tail_current("reset", "p", np.array([0.1]))[0] == 0.0
+
+
+INPUTS, RAIL_LEVELS = [0.1, 0.25, 0.4], [0.2, 0.3, 0.4, 0.5]
+
+
+def part(vin, va, vb, side):
+    """A join part bilinear in its gate and the rail difference: (2 + 10 vin) uS, P; (1 + 20 vin) uS, M."""
+    conductance = (2e-6 + 1e-5 * vin) if side == "p" else (1e-6 + 2e-5 * vin)
+    return conductance * (va - vb)
+
+
+def join_table(off=5e-8, scale=1.0):
+    """Join parts on the grid, scale times part(), and a part off(va, vb) of off S times the rail difference."""
+    grid = {side: [[[scale * part(vin, va, vb, side) for vb in RAIL_LEVELS] for va in RAIL_LEVELS] for vin in INPUTS]
+            for side in ("p", "m")}
+    return {"inputs": INPUTS, "rails": RAIL_LEVELS, **grid,
+            "off": [[off * (va - vb) for vb in RAIL_LEVELS] for va in RAIL_LEVELS]}
+
+
+def test_join_current_sums_its_parts_between_points():
+    print("join current: each input's part and the part with both gates off")
+    join = digota_model.Join(join_table())
+    vinp, vinm, vspp, vspm = 0.3, 0.17, 0.43, 0.36
+    expected = part(vinp, vspp, vspm, "p") + part(vinm, vspp, vspm, "m") + 5e-8 * (vspp - vspm)
+    found = join.current(np.array([vinp]), np.array([vinm]), np.array([vspp]), np.array([vspm]))[0]
+    assert found == pytest.approx(expected, rel=1e-9)
+
+
+def test_join_current_is_odd_in_the_rails():
+    join = digota_model.Join(join_table())
+    forward = join.current(np.array([0.25]), np.array([0.3]), np.array([0.45]), np.array([0.35]))[0]
+    backward = join.current(np.array([0.25]), np.array([0.3]), np.array([0.35]), np.array([0.45]))[0]
+    assert forward > 0
+    assert backward == pytest.approx(-forward)
+    assert join.current(np.array([0.25]), np.array([0.3]), np.array([0.4]), np.array([0.4]))[0] == pytest.approx(0.0)
+
+
+def test_join_table_without_its_off_part_fails():
+    table = join_table()
+    del table["off"]
+    with pytest.raises(digota_model.ParameterError):
+        digota_model.Join(table)
+
+
 def threshold_table(slope=2e-7):
     """Current into the threshold node linear in its input, nil with the input at 0.2 V."""
     inputs, nodes = [0.0, 0.2, 0.4], [0.0, 0.5]
@@ -146,30 +209,129 @@ def test_threshold_table_without_a_trip_fails():
         digota_model.Threshold(table)
 
 
-def law_parameters(rail_stage=0.0, stage_threshold=0.0):
-    """Nodes of 100, 20 and 10 fF; rail_b's falling edge takes 2 fC from the rail and 1 fC from each output."""
-    table = {"inputs": [0.2, 0.3], "rails": [0.0, 0.5], "outs": [0.0, 0.5],
-             "rise_out": [0.0] * 8, "rise_rail": [0.0] * 8, "reset_out": [0.0] * 8, "reset_rail": [0.0] * 8,
-             "tail_on": [0.0, 0.0], "tail_off": [0.0, 0.0]}
-    return {"c_rail": 100e-15, "c_stage": 20e-15, "c_threshold": 10e-15, "table": table,
+def law_parameters(rail_stage=0.0, stage_threshold=0.0, rail_rail=0.0, join=None, table=None, rail_m=100e-15):
+    """Rails of 100 fF (rail_m for M's), outputs of 20 fF, threshold nodes of 10 fF; rail_b's
+    falling edge takes 2 fC from each rail and 1 fC from each output. No join current unless given."""
+    sides = ("p", "m")
+    return {"c_rails": {"p": 100e-15, "m": rail_m}, "c_stages": dict.fromkeys(sides, 20e-15),
+            "c_thresholds": dict.fromkeys(sides, 10e-15),
+            "table": table or stage_table(), "join": join or join_table(off=0.0, scale=0.0),
             "threshold": threshold_table(0.0),
-            "couplings": {"rail_stage": rail_stage, "stage_stage": 0.0, "stage_threshold": stage_threshold},
-            "edges": {"fall": {"rail": -2e-15, "stage": -1e-15}, "rise": {"rail": 2e-15, "stage": 1e-15}}}
+            "couplings": {"rail_rail": rail_rail, "rail_stage_p": rail_stage, "rail_stage_m": rail_stage,
+                          "rail_p_stage_m": 0.0, "rail_m_stage_p": 0.0, "stage_stage": 0.0,
+                          "stage_threshold_p": stage_threshold, "stage_threshold_m": stage_threshold},
+            "edges": {name: {"rail_p": sign * 2e-15, "rail_m": sign * 2e-15, "stage_p": sign * 1e-15,
+                             "stage_m": sign * 1e-15} for name, sign in (("fall", -1), ("rise", 1))}}
 
 
 def test_edge_moves_each_node_by_its_charge():
     print("rail_b's edge on uncoupled nodes: Q / C")
     law = digota_model.Law(law_parameters())
-    after = law.edge("fall", np.zeros((5, 1)))[:, 0]
-    assert after == pytest.approx([-0.02, -0.05, -0.05, 0.0, 0.0])
-    assert law.edge("rise", np.zeros((5, 1)))[:, 0] == pytest.approx([0.02, 0.05, 0.05, 0.0, 0.0])
+    after = law.edge("fall", np.zeros((6, 1)))[:, 0]
+    assert after == pytest.approx([-0.02, -0.02, -0.05, -0.05, 0.0, 0.0])
+    assert law.edge("rise", np.zeros((6, 1)))[:, 0] == pytest.approx([0.02, 0.02, 0.05, 0.05, 0.0, 0.0])
+
+
+def test_each_rail_steps_by_its_own_capacitance():
+    print("2 fC from rails of 100 and 80 fF: 20 and 25 mV")
+    law = digota_model.Law(law_parameters(rail_m=80e-15))
+    after = law.edge("fall", np.zeros((6, 1)))[:, 0]
+    assert after[:2] == pytest.approx([-0.02, -0.025])
+
+
+def test_parameters_without_a_side_fail():
+    parameters = law_parameters()
+    del parameters["c_stages"]["m"]
+    with pytest.raises(digota_model.ParameterError):
+        digota_model.Law(parameters)
+
+
+def test_coupled_rails_step_together():
+    print("2 fC from each rail, the rails 100 fF each with 50 fF of it between them: 40 mV")
+    law = digota_model.Law(law_parameters(rail_rail=50e-15))
+    after = law.edge("fall", np.zeros((6, 1)))[:, 0]
+    # [[100, -50], [-50, 100]] fF times (v, v) = (-2, -2) fC
+    assert after[digota_model.RAIL_P] == pytest.approx(-0.04)
+    assert after[digota_model.RAIL_M] == pytest.approx(-0.04)
+
+
+def test_coupled_rails_share_a_difference():
+    print("the join's 1 nA from the P rail into the M rail, 50 fF of the rails' 100 fF between them")
+    law = digota_model.Law(law_parameters(rail_rail=50e-15, join=join_table(off=1e-8, scale=0.0)))
+    state = np.array([[0.45], [0.35], [0.1], [0.1], [0.5], [0.5]])
+    slope = law.derivatives("rise", np.array([0.25]), np.array([0.25]), state)[:, 0]
+    # C (dv_P, dv_M) = (-1, 1) nA: the difference sees C + C_c = 150 fF on each side
+    assert slope[digota_model.RAIL_P] == pytest.approx(-1e-9 / 150e-15)
+    assert slope[digota_model.RAIL_M] == pytest.approx(1e-9 / 150e-15)
+
+
+def test_join_moves_charge_from_the_higher_rail():
+    print("rails 0.45 and 0.35 V joined: C dv/dt = -+ I_j on each, the charge kept")
+    law = digota_model.Law(law_parameters(join=join_table()))
+    state = np.array([[0.45], [0.35], [0.1], [0.1], [0.5], [0.5]])
+    vinp, vinm = 0.3, 0.2
+    slope = law.derivatives("rise", np.array([vinp]), np.array([vinm]), state)[:, 0]
+    current = part(vinp, 0.45, 0.35, "p") + part(vinm, 0.45, 0.35, "m") + 5e-8 * 0.1
+    assert slope[digota_model.RAIL_P] == pytest.approx(-current / 100e-15)
+    assert slope[digota_model.RAIL_M] == pytest.approx(current / 100e-15)
+    # the stages and the threshold nodes see none of it
+    assert slope[digota_model.OUT_P:] == pytest.approx([0.0] * 4)
+
+
+def test_step_is_a_share_of_the_rails_time_constant():
+    print("join of 1 uS between two 100 fF rails: the difference settles in 50 ns, steps of STEP_SHARE of it")
+    law = digota_model.Law(law_parameters(join=join_table(off=1e-6, scale=0.0)))
+    state = np.array([[0.45], [0.35], [0.1], [0.1], [0.5], [0.5]])
+    slopes = law.join.conductances(np.array([0.25]), np.array([0.25]), state[0], state[1])
+    assert [slope[0] for slope in slopes] == pytest.approx([1e-6, -1e-6])
+    assert law.stable_step("rise", np.array([0.25]), np.array([0.25]), state)[0] == pytest.approx(
+        digota_model.STEP_SHARE * 50e-9)
+
+
+def test_step_follows_the_fastest_node():
+    print("threshold node of 10 fF at 0.2 uS against its input: 50 ns where the join is slower")
+    parameters = law_parameters(join=join_table(off=1e-7, scale=0.0))
+    parameters["threshold"] = threshold_table(2e-7)
+    law = digota_model.Law(parameters)
+    state = np.array([[0.45], [0.35], [0.1], [0.1], [0.5], [0.5]])
+    assert law.stable_step("rise", np.array([0.25]), np.array([0.25]), state)[0] == pytest.approx(
+        digota_model.STEP_SHARE * 50e-9)
+
+
+def test_stiff_join_integrates_stably():
+    print("rails 0.1 V apart, joined by 1 uS, stepped at 1 us: the difference decays by Heun's factor a step")
+    law = digota_model.Law(law_parameters(join=join_table(off=1e-6, scale=0.0)))
+    start = np.array([[0.45, 0.45], [0.35, 0.35], [0.1, 0.1], [0.1, 0.1], [0.5, 0.5], [0.5, 0.5]])
+    stops = np.array([100e-9, 200e-9])
+    time, end = digota_model.integrate(law, "rise", np.array([0.25, 0.25]), np.array([0.25, 0.25]), start, 1e-6,
+                                       lambda time, state, old, steps: time >= stops)
+    assert time == pytest.approx(stops)
+    difference = (end[digota_model.RAIL_P] - end[digota_model.RAIL_M]) / 0.1
+    # each step of x time constants multiplies it by 1 - x + x^2 / 2 (exp(-x) exactly)
+    share = digota_model.STEP_SHARE
+    assert difference == pytest.approx((1 - share + share ** 2 / 2) ** (time / (share * 50e-9)), rel=1e-6)
+    assert np.all(np.abs(difference) < 1)
+    # the charge that leaves one rail reaches the other
+    assert end[digota_model.RAIL_P] + end[digota_model.RAIL_M] == pytest.approx([0.8, 0.8])
+
+
+def test_half_tails_feed_their_own_rails():
+    print("half tails of 8 and 4.8 nA into 100 fF rails")
+    law = digota_model.Law(law_parameters(table=stage_table(tail_p=(10e-9, 0.0), tail_m=(6e-9, 0.0))))
+    state = np.array([[0.1], [0.1], [0.1], [0.1], [0.5], [0.5]])
+    slope = law.derivatives("rise", np.array([0.25]), np.array([0.25]), state)[:, 0]
+    assert slope[digota_model.RAIL_P] == pytest.approx(8e-9 / 100e-15)
+    assert slope[digota_model.RAIL_M] == pytest.approx(4.8e-9 / 100e-15)
+    # the half tails are off in the reset
+    reset = law.derivatives("reset", np.array([0.25]), np.array([0.25]), state)[:, 0]
+    assert reset[:2] == pytest.approx([0.0, 0.0])
 
 
 def test_coupling_carries_an_output_step_onto_the_threshold_node():
     print("an output step through a 5 fF coupling onto the 10 fF threshold node")
     # 5 fF of the threshold node's 10 fF go to its stage output, so it follows half the output's step
     law = digota_model.Law(law_parameters(stage_threshold=5e-15))
-    after = law.edge("fall", np.zeros((5, 1)))[:, 0]
+    after = law.edge("fall", np.zeros((6, 1)))[:, 0]
     assert after[digota_model.NODE_P] == pytest.approx(0.5 * after[digota_model.OUT_P])
     assert after[digota_model.OUT_P] < -0.05
 
@@ -184,7 +346,7 @@ def test_derivative_is_current_over_capacitance():
     parameters = law_parameters()
     parameters["threshold"] = threshold_table(1e-7)
     law = digota_model.Law(parameters)
-    state = np.array([[0.4], [0.3], [0.1], [0.5], [0.5]])
+    state = np.array([[0.4], [0.4], [0.3], [0.1], [0.5], [0.5]])
     slope = law.derivatives("rise", np.array([0.25]), np.array([0.25]), state)[:, 0]
     # P output 0.1 V above 0.2 V: 10 nA out of its 10 fF node; M output 0.1 V below: 10 nA in
     assert slope[digota_model.NODE_P] == pytest.approx(-1e6)
@@ -214,11 +376,11 @@ def test_restored_widths_out_of_order_fail():
 
 def test_crossings_of_a_falling_node():
     print("threshold nodes falling through their trip, interpolated")
-    start = np.array([[0.4], [0.0], [0.0], [0.5], [0.5]])
+    start = np.array([[0.4], [0.4], [0.0], [0.0], [0.5], [0.5]])
     crossings = digota_model.Crossings(start, 0.3, falling=True)
     old, new = start.copy(), start.copy()
     new[digota_model.NODE_P], new[digota_model.NODE_M] = 0.2, 0.4
-    assert np.isnan(crossings.update(np.array([1e-9]), new, old, 1e-9))[0]
+    assert np.isnan(crossings.update(np.array([1e-9]), new, old, np.array([1e-9])))[0]
     assert crossings.times[0, 0] == pytest.approx(1e-9 * 2 / 3)
     # a rising node does not count as falling
     assert np.isnan(digota_model.Crossings(new, 0.3, falling=False).times[0, 0])
@@ -226,11 +388,12 @@ def test_crossings_of_a_falling_node():
 
 WIRED = """* core
 .subckt digota inp inm out vdd vss
-C1 fp vsp 2.4f
-C2 vsp fp 0.1f
+C1 fp vspp 2.4f
+C2 vspp fp 0.1f
 C3 fp xrp_n1 1f
 C4 rail_b vss 3f
 C5 xlut_c inp 0.5f
+C6 vspm vspp 0.3f
 .ends
 """
 
@@ -239,26 +402,89 @@ def test_coupling_counts_both_orders(tmp_path):
     print("wiring between two nets, written either way round")
     path = tmp_path / "core.spice"
     path.write_text(WIRED)
-    assert blocks.coupling(str(path), "vsp", "fp") == pytest.approx(2.5e-15)
+    assert blocks.coupling(str(path), "vspp", "fp") == pytest.approx(2.5e-15)
     assert blocks.coupling(str(path), "fp", "xrp_n1") == pytest.approx(1e-15)
-    assert blocks.coupling(str(path), "vsp", "rail_b") == 0.0
+    assert blocks.coupling(str(path), "vspp", "vspm") == pytest.approx(0.3e-15)
+    assert blocks.coupling(str(path), "vspp", "rail_b") == 0.0
 
 
 def test_drawn_wiring_lands_on_the_blocks_nodes(tmp_path):
     print("the drawn core's wiring written onto the charge bench's nodes")
     path, include = tmp_path / "core.spice", tmp_path / "wiring.inc"
     path.write_text(WIRED)
-    blocks.drawn_wiring(str(path), str(include), ("fp", "vsp", "rail_b"))
+    blocks.drawn_wiring(str(path), str(include), ("fp", "vspp", "vspm", "rail_b"))
     lines = [line.split()[1:] for line in include.read_text().splitlines()[1:]]
-    assert lines == [["fp", "vsp", "2.4f"], ["vsp", "fp", "0.1f"], ["fp", "xrp.n1", "1f"],
-                     ["rail_b", "0", "3f"], ["xlut.c", "0", "0.5f"]]
+    assert lines == [["fp", "vspp", "2.4f"], ["vspp", "fp", "0.1f"], ["fp", "xrp.n1", "1f"],
+                     ["rail_b", "0", "3f"], ["xlut.c", "0", "0.5f"], ["vspm", "vspp", "0.3f"]]
+
+
+def test_schematic_wire_loads_land_on_the_blocks_nodes(tmp_path):
+    print("estimated wire loads of the schematic, internal nodes by their flattened names")
+    path, include = tmp_path / "digota.spice", tmp_path / "wiring.inc"
+    path.write_text(".subckt digota inp inm out vdd vss\ncw_rp1 xrp.n1 vss 8f\ncw_rise xout.rise vss 9f\n.ends\n")
+    blocks.drawn_wiring(str(path), str(include), ("fp",))
+    lines = [line.split()[1:] for line in include.read_text().splitlines()[1:]]
+    assert lines == [["xrp.n1", "0", "8f"], ["xout.rise", "0", "9f"]]
+    assert blocks.wiring(str(path), ("xrp_n1", "xrp.n1")) == pytest.approx(8e-15)
 
 
 def test_drawn_wiring_to_a_missing_net_fails(tmp_path):
     path = tmp_path / "core.spice"
     path.write_text(WIRED)
     with pytest.raises(blocks.ParameterError):
-        blocks.drawn_wiring(str(path), str(tmp_path / "wiring.inc"), ("fp", "vsp"))
+        blocks.drawn_wiring(str(path), str(tmp_path / "wiring.inc"), ("fp", "vspp", "rail_b"))
+
+
+def degen_columns(inputs, rails, parts, miss=0.0):
+    """degen_dc's columns, P rail fastest, then M rail, then gate: parts maps p, m, off to
+    functions of (gate, va, vb); the copy with both gates driven misses their sum by miss."""
+    rows = [(vin, va, vb) for vin in inputs for vb in rails for va in rails]
+    vin, va, vb = (np.array(column) for column in zip(*rows))
+    off = parts["off"](vin, va, vb)
+    return {"vin_level": vin, "v(rp)": va, "v(rm)": vb, "i(vjo)": off,
+            "i(vjp)": parts["p"](vin, va, vb) + off, "i(vjm)": parts["m"](vin, va, vb) + off,
+            "i(vjb)": parts["p"](vin, va, vb) + parts["m"](vin, va, vb) + off + miss}
+
+
+DEGEN_PARTS = {"p": lambda vin, va, vb: part(vin, va, vb, "p"), "m": lambda vin, va, vb: part(vin, va, vb, "m"),
+               "off": lambda vin, va, vb: 5e-8 * (va - vb) + 1e-12 * va}
+
+
+def test_join_grids_split_degen_by_gate():
+    print("degen's table: each gate's part on (gate, P rail, M rail), the part with both off on the rails")
+    table = blocks.join_grids(degen_columns(INPUTS, RAIL_LEVELS, DEGEN_PARTS), INPUTS, RAIL_LEVELS)
+    p, m, off = (np.array(table[name]) for name in ("p", "m", "off"))
+    assert p.shape == (3, 4, 4) and off.shape == (4, 4)
+    # gate 0.25 V, P rail 0.4 V, M rail 0.3 V
+    assert p[1, 2, 1] == pytest.approx(part(0.25, 0.4, 0.3, "p"))
+    assert m[1, 2, 1] == pytest.approx(part(0.25, 0.4, 0.3, "m"))
+    assert off[2, 1] == pytest.approx(5e-8 * 0.1 + 1e-12 * 0.4)
+    join = digota_model.Join(table)
+    found = join.current(np.array([0.3]), np.array([0.2]), np.array([0.45]), np.array([0.33]))[0]
+    expected = part(0.3, 0.45, 0.33, "p") + part(0.2, 0.45, 0.33, "m") + 5e-8 * 0.12 + 1e-12 * 0.45
+    assert found == pytest.approx(expected, rel=1e-9)
+
+
+def test_degen_whose_parts_do_not_add_up_fails():
+    print("degen's current with both gates driven, 1 nA off the sum of its parts")
+    with pytest.raises(blocks.ParameterError):
+        blocks.join_grids(degen_columns(INPUTS, RAIL_LEVELS, DEGEN_PARTS, miss=1e-9), INPUTS, RAIL_LEVELS)
+
+
+def test_degen_table_of_the_wrong_size_fails():
+    with pytest.raises(blocks.ParameterError):
+        blocks.join_grids(degen_columns(INPUTS, RAIL_LEVELS, DEGEN_PARTS), INPUTS, RAIL_LEVELS[:3])
+
+
+def test_rail_balance_of_each_half_tail():
+    print("half tails 10 (1 - 2 v) nA and 6 (1 - 2 v) nA against a stage drawing 20 v nA: 0.25 and 0.1875 V")
+    rails = list(np.linspace(0.0, 0.5, 11))
+    table = {"inputs": [0.2, 0.3], "rails": rails, "outs": [0.0, 0.5],
+             "rise_rail": [[[20e-9 * rail] * 2 for rail in rails]] * 2,
+             "tail_on_p": [10e-9 * (1 - 2 * rail) for rail in rails],
+             "tail_on_m": [6e-9 * (1 - 2 * rail) for rail in rails]}
+    assert blocks.rail_balance(table, 0.25, 0.25, "p") == pytest.approx(0.25)
+    assert blocks.rail_balance(table, 0.25, 0.25, "m") == pytest.approx(0.1875)
 
 
 def edge_current(charge, before=1e-9, after=50e-9, at=20e-9):
@@ -307,3 +533,55 @@ def test_grid_too_short_to_halve_fails():
     parameters = {"chain": {"pulses": {"up": {"widths": [1e-9, 2e-9, 3e-9], "charges": [1e-15, 2e-15, 3e-15]}}}}
     with pytest.raises(digota_model.ParameterError):
         bench.halved_grid(parameters)
+
+
+def test_held_crossings_without_a_cycle_fail():
+    print("held inputs whose threshold nodes never cross: no limit cycle")
+    parameters = law_parameters()
+    parameters.update({"vdd": 0.5, "trip": 0.3, "rise_slope": 1e6, "c_stage": 20e-15,
+                       "chain": {"end_delay": 1e-8, "start_delay": 1e-8}})
+    with pytest.raises(digota_model.ParameterError):
+        digota_model.held_crossings(parameters, [0.25], [0.25])
+
+
+def synthetic_map(rail_p=(0.5, 0.2), rail_m=(0.3, 0.4)):
+    """A phase map whose figures are linear in every axis: dt = 2 ns/mV of difference plus 1 ns
+    per 0.1 of P rail share less M's; each rail's next share a + b times its own share now."""
+    phase_map = object.__new__(digota_model.PhaseMap)
+    inputs, differences, shares = np.array([0.2, 0.25, 0.3]), np.array([-0.01, 0.0, 0.01]), np.array([0.0, 0.5, 1.0])
+    phase_map.axes = (inputs, differences, shares, shares)
+    grid = np.meshgrid(*phase_map.axes, indexing="ij")
+    vinm, difference, share_p, share_m = grid
+    phase_map.figures = {"dt": 2e-6 * difference + 1e-8 * (share_p - share_m), "first": 1e-6 + 0 * vinm,
+                         "rail_p": rail_p[0] + rail_p[1] * share_p, "rail_m": rail_m[0] + rail_m[1] * share_m}
+    return phase_map
+
+
+def test_phase_map_is_linear_in_both_rails():
+    print("phase map figures between grid points on all four axes")
+    found = synthetic_map().cycle(0.27, 0.004, (0.3, 0.8))
+    assert found["dt"] == pytest.approx(2e-6 * 0.004 + 1e-8 * (0.3 - 0.8))
+    assert found["rail_p"] == pytest.approx(0.5 + 0.2 * 0.3)
+    assert found["rail_m"] == pytest.approx(0.3 + 0.4 * 0.8)
+
+
+@pytest.mark.parametrize("shares", [(1.1, 0.5), (0.5, -0.1)])
+def test_phase_map_outside_its_rails_fails(shares):
+    with pytest.raises(digota_model.ParameterError):
+        synthetic_map().cycle(0.25, 0.0, shares)
+
+
+def test_phase_map_hole_fails():
+    phase_map = synthetic_map()
+    phase_map.figures["dt"][1, 1, 1, 1] = np.nan
+    with pytest.raises(digota_model.ParameterError):
+        phase_map.cycle(0.25, 0.0, (0.5, 0.5))
+
+
+def test_rail_fixed_point_of_each_rail():
+    print("next shares 0.5 + 0.2 s_P and 0.3 + 0.4 s_M: fixed points 0.625 and 0.5")
+    assert synthetic_map().rail_fixed_point(0.25, 0.0) == pytest.approx((0.625, 0.5), abs=1e-6)
+
+
+def test_next_shares_stay_inside_the_map():
+    assert digota_model.next_shares({"rail_p": 1.02, "rail_m": -0.01}) == (1.0, 0.0)
diff --git a/tests/test_pulse_gain.py b/tests/test_pulse_gain.py
index 600e501..542f9a5 100644
--- a/tests/test_pulse_gain.py
+++ b/tests/test_pulse_gain.py
@@ -144,9 +144,11 @@ def test_error_of_a_falling_slope_fails():
         pulse_gain.compare(figures, "")
 
 
-def shifted(tran, model, ratio=2.0):
-    """Slopes of 6 ns/mV that the doubled rail moves by tran and model, in %, at the low level."""
-    figures = {"c_rail_ff": 100.0, "c_rail_rail2_ff": 100.0 * ratio}
+def shifted(tran, model, ratio=2.0, ratio_m=2.0):
+    """Slopes of 6 ns/mV that the doubled rails move by tran and model, in %, at the low level;
+    the rails of 100 and 90 fF taken by ratio and ratio_m."""
+    figures = {"c_rail_p_ff": 100.0, "c_rail_p_rail2_ff": 100.0 * ratio,
+               "c_rail_m_ff": 90.0, "c_rail_m_rail2_ff": 90.0 * ratio_m}
     for name in pulse_gain.LEVELS_MV:
         for source, shift in (("tran", tran if name == "low" else 10.0), ("model", model if name == "low" else 10.0)):
             figures[f"ns_per_mv_{source}_{name}"] = 6.0
@@ -167,10 +169,16 @@ def test_rail_shift_keeps_its_sign():
     assert shifts["rail_shift_error_pp"] == pytest.approx(24.0)
 
 
-@pytest.mark.parametrize("ratio", [1.0, 4.0])
-def test_capacitor_that_does_not_double_the_rail_fails(ratio):
+@pytest.mark.parametrize("ratio, ratio_m", [(1.0, 2.0), (4.0, 2.0), (2.0, 1.0), (2.0, 4.0)])
+def test_capacitor_that_does_not_double_its_rail_fails(ratio, ratio_m):
     with pytest.raises(MeasureError):
-        pulse_gain.rail_shifts(shifted(10.0, 10.0, ratio))
+        pulse_gain.rail_shifts(shifted(10.0, 10.0, ratio, ratio_m))
+
+
+def test_both_rails_doubled_pass():
+    shifts = pulse_gain.rail_shifts(shifted(10.0, 10.0, 2.05, 1.95))
+    assert shifts["rail_ratio_p"] == pytest.approx(2.05)
+    assert shifts["rail_ratio_m"] == pytest.approx(1.95)
 
 
 def netlist(tmp_path, text):
@@ -181,31 +189,40 @@ def netlist(tmp_path, text):
 
 CORE = """* core
 .subckt digota inp inm out vdd vss
-X1 vsp inp fp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
-X2 vsp vsp vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
-Cw1 vsp vss 2.5f
+X1 vspp inp fp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+X2 vspp vspp vspp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+X3 vspm inm fm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+X4 vspp inp vspm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
+Cw1 vspp vss 2.5f
+Cw2 vspm vspp 0.5f
 .ends
 """
 
+SIDES = {"p": 7.5, "m": 7.25}
+
 
-def test_doubled_netlist_carries_the_kit_capacitor_onto_the_rail(tmp_path):
+def test_doubled_netlist_carries_a_kit_capacitor_onto_each_rail(tmp_path):
     copy = str(tmp_path / "rail2.spice")
-    pulse_gain.rail_doubled(netlist(tmp_path, CORE), copy, 7.5)
+    pulse_gain.rail_doubled(netlist(tmp_path, CORE), copy, SIDES)
     lines = open(copy).read().splitlines()
-    assert lines.index("xrail_doubled vsp vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5") == lines.index(".ends") - 1
-    # the model's rail sees the capacitor as it sees the dummy device, and wiring() does not count it twice
-    loads = blocks.loads(copy, "vsp", "rb")
-    assert "xrb_xrail_doubled rb 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5" in loads
-    assert "xrb_X2 rb rb rb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5" in loads
-    assert len(loads) == 2
-    assert blocks.wiring(copy, ("vsp",)) == pytest.approx(2.5e-15)
-
-
-def test_netlist_without_the_rail_fails(tmp_path):
+    end = lines.index(".ends")
+    assert lines[end - 2:end] == ["xvspp_doubled vspp vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5",
+                                  "xvspm_doubled vspm vss sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25"]
+    # each rail sees its own capacitor as it sees a dummy device, and wiring() does not count it twice
+    loads = blocks.loads(copy, "vspp", "rbp")
+    assert loads == ["xrbp_X2 rbp rbp rbp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5",
+                     "xrbp_xvspp_doubled rbp 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5"]
+    assert blocks.loads(copy, "vspm", "rcm") == ["xrcm_xvspm_doubled rcm 0 sky130_fd_pr__cap_mim_m3_1 w=7.25 l=7.25"]
+    assert blocks.wiring(copy, ("vspp",)) == pytest.approx(3e-15)
+    assert blocks.coupling(copy, "vspp", "vspm") == pytest.approx(0.5e-15)
+
+
+@pytest.mark.parametrize("rail", ["vspp", "vspm"])
+def test_netlist_without_a_rail_fails(tmp_path, rail):
     with pytest.raises(blocks.ParameterError):
-        pulse_gain.rail_doubled(netlist(tmp_path, CORE.replace("vsp", "vx")), str(tmp_path / "copy.spice"), 7.5)
+        pulse_gain.rail_doubled(netlist(tmp_path, CORE.replace(rail, "vx")), str(tmp_path / "copy.spice"), SIDES)
 
 
 def test_netlist_without_digota_fails(tmp_path):
     with pytest.raises(blocks.ParameterError):
-        pulse_gain.rail_doubled(netlist(tmp_path, CORE.replace("digota", "other")), str(tmp_path / "copy.spice"), 7.5)
+        pulse_gain.rail_doubled(netlist(tmp_path, CORE.replace("digota", "other")), str(tmp_path / "copy.spice"), SIDES)
```
