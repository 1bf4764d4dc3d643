"""Model parameters from block benches of the cells at one corner."""

import json
import math
import os
import re

import numpy as np

import digota_model
import spice

# table grid: input levels either side of mid-supply, rail and output steps
INPUT_SPAN = 0.175
INPUT_STEP = 0.0125
RAIL_STEP = 0.005
OUT_STEP = 0.01

# lowest output level of the table: rail_b's falling edge pulls the outputs below vss
OUT_LOW = -0.05

# pulse widths of the charge bench, as shares of the crossing time: log-spaced, so that Q(dt)
# is sampled finely near zero where a dead band or a slow gate edge bends it
WIDTHS = tuple(float(share) for share in np.geomspace(0.003, 0.8, 20))

# weak-inversion slope factor times U_T, for the restore stage's swing only
N_UT = 0.033

# noise band of the specification's estimate
NOISE_BAND = (1.0, 5e3)

# threshold stage table steps of input and node
THRESHOLD_STEP = 0.0025

# the restore threshold stage's node inside restore_inv, and the drawn core's nets for it
THRESHOLD_NODE = "n1"
THRESHOLD_NETS = ("xrp_n1", "xrm_n1")


class ParameterError(Exception):
    """A block bench gave a figure that the model cannot use."""


def read_columns(path):
    """Every block of an appended wrdata file, stacked, as named columns."""
    if not os.path.exists(path):
        raise ParameterError(f"{path} was not written")
    names, rows = None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0] in ("v-sweep", "frequency", "time"):
                names = words
                continue
            rows.append([float(word) for word in words])
    if names is None or not rows:
        raise ParameterError(f"{path} holds no data")
    data = np.array(rows)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: {data.shape[1]} columns for {len(names)} names, or a value not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def first_crossing(x, y, level, rising):
    """x at which y first crosses level in the given direction, interpolated."""
    above = y > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(index) == 0:
        raise ParameterError(f"no crossing of {level:.4g}")
    i = index[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def capacitors(netlist, keep):
    """Sum of the drawn core's capacitors whose two nets keep(first, second) accepts, in F."""
    total, unit = 0.0, {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "cC" and keep(words[1], words[2]):
                value = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", words[3].lower())
                if value is None:
                    raise ParameterError(f"unreadable capacitor line: {line.strip()}")
                total += float(value.group(1)) * unit[value.group(2)]
    return total


def wiring(netlist, nets):
    """Sum of the drawn core's capacitors from any of nets to anything, in F."""
    return capacitors(netlist, lambda first, second: first in nets or second in nets)


def coupling(netlist, first, second):
    """Sum of the drawn core's capacitors between two nets, in F."""
    return capacitors(netlist, lambda one, other: {one, other} == {first, second})


def loads(netlist, net, node):
    """Device lines of the drawn core that load net alone, renamed onto node.

    These are devices whose drain, gate and source are all net, and kit capacitors
    (sky130_fd_pr__cap_*) with a plate on net, their other plate taken to AC ground as wiring()
    takes a wire's other end.
    """
    found = []
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 5 and words[0][0] in "xXmM" and words[1] == words[2] == words[3] == net:
                found.append(" ".join([f"x{node}_{words[0]}", node, node, node] + words[4:]))
            elif (len(words) > 3 and words[0][0] in "xX" and words[3].startswith("sky130_fd_pr__cap_")
                  and net in words[1:3]):
                plates = [node if word == net else "0" for word in words[1:3]]
                found.append(" ".join([f"x{node}_{words[0]}"] + plates + words[3:]))
    return found


def drawn_wiring(netlist, path, nodes):
    """Every capacitor of the drawn core, written onto the charge bench's nodes: a net inside a
    block (xrp_n1) becomes that instance's node (xrp.n1), vss is ground, and the held inputs are
    AC ground. A net that the bench lacks fails."""
    names = dict({"vss": "0", "inp": "0", "inm": "0"}, **{node: node for node in nodes})
    lines = ["* the drawn core's wiring on the charge bench's nodes"]
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 4 or words[0][0] not in "cC":
                continue
            ends = []
            for net in words[1:3]:
                instance, _, inner = net.partition("_")
                if net in names:
                    ends.append(names[net])
                elif inner and instance in ("xrp", "xrm", "xlut", "xout", "xrail"):
                    ends.append(f"{instance}.{inner}")
                else:
                    raise ParameterError(f"wiring to {net}, which the charge bench does not have")
            lines.append(" ".join([f"cw{len(lines)}"] + ends + [words[3]]))
    if len(lines) < 2:
        raise ParameterError(f"{netlist} holds no wiring")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def trip_point(where):
    """Inputs at which the restore output and its threshold stage's output cross mid-supply,
    rising input, and the threshold stage's node level at which the restore output crosses."""
    folder = spice.run(where, "restore_dc", ["restore_inv", "cm_lut", "out_driver"])
    data = read_columns(os.path.join(folder, "restore_dc.data"))
    half = where["vdd"] / 2
    trip = first_crossing(data["v(in)"], data["v(p)"], half, rising=False)
    return (trip, first_crossing(data["v(in)"], data["v(xdut.n1)"], half, rising=False),
            float(np.interp(trip, data["v(in)"], data["v(xdut.n1)"])))


def restore_probe(where):
    """restore_inv with its threshold stage's node as a fifth port, so that a source can hold it:
    the cell's own text, renamed."""
    with open(os.path.join(spice.ROOT, "cells", "restore_inv.spice")) as handle:
        lines = handle.read().splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "restore_inv"]]
    devices = [line.split() for line in lines if line[:1] in ("x", "X", "m", "M")]
    if len(heads) != 1 or not any(THRESHOLD_NODE in words[1:4] for words in devices):
        raise ParameterError(f"restore_inv has no single subcircuit with a node {THRESHOLD_NODE}")
    lines[heads[0]] = lines[heads[0]].replace("restore_inv", "restore_probe", 1) + f" {THRESHOLD_NODE}"
    path = os.path.join(where["dir"], "restore_probe.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def threshold_table(where, probe, node_trip):
    """Current into the threshold stage's node against its input and its own level, in A."""
    vdd = where["vdd"]
    folder = spice.run(where, "threshold_dc", [], {"in_step": THRESHOLD_STEP, "node_step": THRESHOLD_STEP},
                       netlist=probe)
    data = read_columns(os.path.join(folder, "threshold_dc.data"))
    inputs = np.unique(np.round(data["v(in)"], 9))
    nodes = np.unique(np.round(data["v(node)"], 9))
    if len(data["v(in)"]) != len(inputs) * len(nodes) or inputs[-1] < 0.99 * vdd or nodes[-1] < 0.99 * vdd:
        raise ParameterError(f"threshold_dc: {len(data['v(in)'])} points for {len(inputs)} inputs and {len(nodes)} levels")
    current = data["i(vnode)"].reshape(len(inputs), len(nodes))
    return {"inputs": inputs.tolist(), "nodes": nodes.tolist(), "current": current.tolist(), "trip": node_trip}


def threshold_capacitance(where, probe, trip, node_trip):
    """The threshold node's capacitance and its coupling to the stage output: devices at the
    restore trip plus the drawn core's wiring."""
    folder = spice.run(where, "threshold_ac", ["cm_lut", "out_driver"], {"in_level": trip, "node_level": node_trip},
                       netlist=probe)
    data = read_columns(os.path.join(folder, "threshold_ac.data"))
    node, coupled = float(data["c_node"][0]), float(data["c_input"][0])
    if not (0 < node < 1e-12 and 0 < coupled < node):
        raise ParameterError(f"threshold node {node:.3g} F with {coupled:.3g} F to its input")
    netlist = where["netlist"]
    wires = [wiring(netlist, (net,)) for net in THRESHOLD_NETS]
    couples = [coupling(netlist, stage, net) for stage, net in zip(("fp", "fm"), THRESHOLD_NETS)]
    return node + float(np.mean(wires)), coupled + float(np.mean(couples))


def stage_table(where):
    """fi_stage and tail currents on the (input, rail, output) grid, in A, positive into the node."""
    vdd = where["vdd"]
    count = int(round(2 * INPUT_SPAN / INPUT_STEP)) + 1
    low = vdd / 2 - INPUT_SPAN
    folder = spice.run(where, "fi_table", ["fi_stage", "rail_driver"],
                       {"vin_lo": low, "vin_step": INPUT_STEP, "vin_count": count,
                        "rail_step": RAIL_STEP, "out_step": OUT_STEP, "out_low": OUT_LOW})
    data = read_columns(os.path.join(folder, "fi_table.data"))
    inputs = low + INPUT_STEP * np.arange(count)
    rails = np.unique(np.round(data["v(rail)"], 9))
    outs = np.unique(np.round(data["v(outn)"], 9))
    shape = (len(inputs), len(outs), len(rails))
    if len(data["v(rail)"]) != np.prod(shape):
        raise ParameterError(f"fi_table: {len(data['v(rail)'])} points for a grid of {shape}")

    # the deck sweeps the rail fastest, then the output, then the input
    def grid(name, sign):
        return np.transpose(sign * data[name].reshape(shape), (0, 2, 1))

    tail = data["i(vtail_on)"].reshape(shape)[0, 0, :]
    tail_off = data["i(vtail_off)"].reshape(shape)[0, 0, :]
    return {
        "inputs": inputs.tolist(), "rails": rails.tolist(), "outs": outs.tolist(),
        "rise_out": grid("i(vrise_out)", -1).tolist(), "rise_rail": grid("i(vrise_rail)", 1).tolist(),
        "reset_out": grid("i(vreset_out)", -1).tolist(), "reset_rail": grid("i(vreset_rail)", 1).tolist(),
        "tail_on": (-tail).tolist(), "tail_off": (-tail_off).tolist(),
    }


def driver_table(where):
    """out_driver current into out against the output level, in every gate state."""
    folder = spice.run(where, "driver_dc", ["out_driver"])
    data = read_columns(os.path.join(folder, "driver_dc.data"))
    table = {"outs": data["v(outn)"].tolist()}
    for state in ("up", "down", "wait", "done", "reset"):
        table[state] = (-data[f"i(v{state})"]).tolist()
    inside = (data["v(outn)"] > 0.1 * where["vdd"]) & (data["v(outn)"] < 0.9 * where["vdd"])
    if min(np.array(table["up"])[inside]) <= 0 or max(np.array(table["down"])[inside]) >= 0:
        raise ParameterError("the pull-up does not source or the pull-down does not sink inside the output range")
    return table


def interpolate(table, name, vin, vrail, vout):
    """One table current by linear interpolation, for the fits here."""
    inputs, rails, outs = (np.array(table[key]) for key in ("inputs", "rails", "outs"))
    values = np.array(table[name])
    i = np.interp(vin, inputs, np.arange(len(inputs)))
    j = np.interp(vrail, rails, np.arange(len(rails)))
    k = np.interp(vout, outs, np.arange(len(outs)))
    i0, j0, k0 = (min(int(x), n - 2) for x, n in ((i, len(inputs)), (j, len(rails)), (k, len(outs))))
    fi, fj, fk = i - i0, j - j0, k - k0
    block = values[i0:i0 + 2, j0:j0 + 2, k0:k0 + 2]
    block = block[0] * (1 - fi) + block[1] * fi
    block = block[0] * (1 - fj) + block[1] * fj
    return float(block[0] * (1 - fk) + block[1] * fk)


def rail_balance(table, vin, vout):
    """Rail level at which the tail feeds both stages, each at vout, in the rising phase."""
    rails = np.array(table["rails"])
    excess = [np.interp(rail, rails, table["tail_on"]) - 2 * interpolate(table, "rise_rail", vin, rail, vout)
              for rail in rails]
    return first_crossing(rails, np.array(excess), 0.0, rising=False)


def node_capacitance(where, trip, rail, probe, node_trip):
    """C_n and C_rail: device capacitance of the schematic blocks plus the drawn core's wiring,
    with the threshold nodes held; and the wiring between the law's nodes."""
    extra = loads(where["netlist"], "vsp", "rb")
    folder = os.path.join(where["dir"], "node_ac")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "drawn.inc"), "w") as handle:
        handle.write("* devices of the drawn core on the rail alone\n" + "\n".join(extra) + "\n")
    folder = spice.run(where, "node_ac", ["fi_stage", "rail_driver"],
                       {"vin_level": where["vdd"] / 2, "vout_level": trip, "vrail_level": rail, "vnode_level": node_trip},
                       netlist=[probe, os.path.join(folder, "drawn.inc")])
    data = read_columns(os.path.join(folder, "node_ac.data"))
    devices_stage, devices_rail = float(data["c_stage"][0]), float(data["c_rail"][0])
    if not (0 < devices_stage < 1e-12 and 0 < devices_rail < 1e-12):
        raise ParameterError(f"node capacitance {devices_stage:.3g} F and {devices_rail:.3g} F out of range")
    netlist = where["netlist"]
    stage_wiring = wiring(netlist, ("fp",)) / 2 + wiring(netlist, ("fm",)) / 2
    return {
        "c_stage": devices_stage + stage_wiring,
        "c_rail": devices_rail + wiring(netlist, ("vsp",)),
        "c_stage_wiring": stage_wiring,
        "couplings": {
            "rail_stage": (coupling(netlist, "vsp", "fp") + coupling(netlist, "vsp", "fm")) / 2,
            "stage_stage": coupling(netlist, "fp", "fm"),
            "rail_rail_b": coupling(netlist, "vsp", "rail_b"),
            "stage_rail_b": (coupling(netlist, "fp", "rail_b") + coupling(netlist, "fm", "rail_b")) / 2,
        },
    }


def edge_charge(time, current, at, window):
    """Charge of one edge from a holding source's current: its integral from 1 ns before the edge
    to window after it, less the currents that flow just before and after."""
    before = (time > at - 3e-9) & (time < at - 1e-9)
    after = (time > at + window - 2e-9) & (time < at + window)
    span = (time >= at - 1e-9) & (time <= at + window)
    if not (np.any(before) and np.any(after) and np.sum(span) > 10):
        raise ParameterError("rail_edge: too few points about an edge")
    level_before, level_after = float(np.mean(current[before])), float(np.mean(current[after]))
    return (float(np.trapezoid(current[span], time[span])) - level_before * 1e-9 - level_after * window)


def rail_edges(where, rail, couplings):
    """Charge that rail_b's falling and rising edges put on the rail and on each stage output:
    devices from a transient of the blocks with those nodes held, plus the drawn core's wiring.
    The outputs sit at vss at the falling edge and at the rail at the rising edge."""
    vdd, fall_at, rise_at, window = where["vdd"], 20e-9, 60e-9, 5e-9
    folder = spice.run(where, "rail_edge", ["fi_stage", "rail_driver", "restore_inv"],
                       {"rail_level": rail, "out_level": rail, "fall_at": fall_at, "rise_at": rise_at, "window": window})
    data = read_columns(os.path.join(folder, "rail_edge.data"))
    time = data["time"]
    edges = {}
    for name, at, swing in (("fall", fall_at, -vdd), ("rise", rise_at, vdd)):
        stage = (edge_charge(time, data["i(vfp)"], at, window) + edge_charge(time, data["i(vfm)"], at, window)) / 2
        edges[name] = {"rail": edge_charge(time, data["i(vsp)"], at, window) + couplings["rail_rail_b"] * swing,
                       "stage": stage + couplings["stage_rail_b"] * swing}
    if not (edges["fall"]["rail"] < 0 < edges["rise"]["rail"]):
        raise ParameterError(f"rail_b's edges put {edges['fall']['rail']:.3g} C and {edges['rise']['rail']:.3g} C "
                             "on the rail: not against the edge's sign")
    return edges


def stage_ramp(law, vdd, rail, duration, steps=400):
    """(time, level) of a stage output in a rising phase at mid-supply, both inputs equal.

    The law's own integration, so that the charge bench's restore stages see the ramp that the
    stages make, slowing as the outputs near the rail.
    """
    state = law.edge("fall", np.array([[rail], [0.0], [0.0], [vdd], [vdd]]))
    inputs = np.array([vdd / 2])
    step = duration / steps
    points = [(0.0, float(state[digota_model.OUT_P, 0]))]
    for number in range(steps):
        slope = law.derivatives("rise", inputs, inputs, state)
        guess = state + step * slope
        state = state + step / 2 * (slope + law.derivatives("rise", inputs, inputs, guess))
        points.append(((number + 1) * step, float(state[digota_model.OUT_P, 0])))
    return points


def stimulus(path, ramp, fall_slope, widths, crossing):
    """PWL stage outputs for the charge bench: one cycle per signed width, up first where positive."""
    rise, top = ramp[-1]
    fall = top / fall_slope
    gap = max(crossing, 4 * fall, 2e-6)
    time, cycles, points = 2e-6, [], {"fp": [(0, 0)], "fm": [(0, 0)]}
    for width in widths:
        # M rises first for an up pulse (positive width), P first for a down pulse
        starts = {"fm": time + max(0.0, -width), "fp": time + max(0.0, width)}
        down = time + abs(width) + rise + gap
        # Release M's output a hundredth of the fall after P's: with the corners of both sources
        # at one instant, ngspice stopped at a reset ("timestep too small") on the bench with the
        # rail doubled at tt.
        for name, start in starts.items():
            release = down + (fall / 100 if name == "fm" else 0.0)
            points[name] += [(start + moment, level) for moment, level in ramp] + [(release, top), (release + fall, 0)]
        cycles.append((time, down + fall + gap, width))
        time = down + fall + 2 * gap
    with open(path, "w") as handle:
        for name in ("fp", "fm"):
            pairs = " ".join(f"{t:.9g} {v:.6g}" for t, v in points[name])
            handle.write(f"v{name} {name} 0 pwl({pairs})\n")
    return cycles, time


def phase_chain(where, node_trip, slopes, crossing, driver, drive, ramp):
    """Phase delays, charge per pulse and the pulse at p and m through restore_inv, cm_lut and
    out_driver with the drawn core's wiring, each delay from the later threshold node's crossing."""
    vdd = where["vdd"]
    widths = [0.0] + [sign * share * crossing for share in WIDTHS for sign in (1, -1)]
    folder = os.path.join(where["dir"], "phase_chain")
    os.makedirs(folder, exist_ok=True)
    cycles, stop = stimulus(os.path.join(folder, "stimulus.inc"), ramp, slopes[1], widths, crossing)
    wires = os.path.join(folder, "wiring.inc")
    drawn_wiring(where["netlist"], wires, ("fp", "fm", "p", "m", "rail_b", "vsp", "vsn", "vdd", "out"))
    folder = spice.run(where, "phase_chain", ["restore_inv", "cm_lut", "rail_driver", "out_driver"],
                       {"tstop": stop, "tmax": min(crossing / 500, vdd / slopes[1] / 5)}, netlist=wires)
    data = read_columns(os.path.join(folder, "phase_chain.data"))
    time = data["time"]
    ends, starts, charges, restored, records = [], [], [], [], {1: [], -1: []}
    outs = np.array(driver["outs"])
    idle = {state: float(np.interp(vdd / 2, outs, driver[state])) for state in ("wait", "done", "reset")}
    for begin, finish, width in cycles:
        window = (time >= begin) & (time <= finish)
        t, rail = time[window], data["v(rail_b)"][window]
        nodes = [data[f"v({name}.n1)"][window] for name in ("xrp", "xrm")]
        lag_up = max(first_crossing(t, node, node_trip, False) for node in nodes)
        rail_up = first_crossing(t, rail, vdd / 2, True)
        ends.append(rail_up - lag_up)
        # the pulse that the restore chain hands on, t_P - t_M at p and m
        restored.append((width, first_crossing(t, data["v(p)"][window], vdd / 2, False)
                         - first_crossing(t, data["v(m)"][window], vdd / 2, False)))
        later = t > rail_up
        lag_down = max(first_crossing(t[later], node[later], node_trip, True) for node in nodes)
        after = t > lag_down
        starts.append(first_crossing(t[after], rail[after], vdd / 2, False) - lag_down)
        # the idle driver's leakage over this cycle's stretches, which the model adds from their durations
        spans = {"wait": lag_up - begin, "done": rail_up - lag_up, "reset": finish - rail_up}
        leakage = sum(idle[state] * span for state, span in spans.items())
        charges.append((width, float(np.trapezoid(data["i(vout)"][window], t)) - leakage))

    # charge of each pulse above that of the cycle with equal crossings (gate feedthrough)
    zero = [charge for width, charge in charges if width == 0][0]
    for width, charge in charges:
        if width != 0:
            pulse = charge - zero
            records[1 if width > 0 else -1].append((abs(width), abs(pulse) if pulse * width > 0 else 0.0))
    pulses = {}
    for sign, name in ((1, "up"), (-1, "down")):
        found = sorted(records[sign])
        current = abs(drive[name])
        # turn-on delay: the width that the longer half of the pulses lose against I_drv
        long_half = found[len(found) // 2:]
        delay = float(np.mean([width - charge / current for width, charge in long_half]))
        pulses[name] = {"widths": [w for w, _ in found], "charges": [q for _, q in found],
                        "current": current, "delay": delay}
    restored.sort()
    return {"end_delay": float(np.mean(ends)), "start_delay": float(np.mean(starts)),
            "zero_charge": zero, "pulses": pulses,
            "restore": {"widths": [w for w, _ in restored], "restored": [r for _, r in restored]}}


def band_integral(frequency, density, low, high):
    """Integral of a spectral density from low to high, by the trapezoid rule on a log grid."""
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    return float(np.trapezoid(np.interp(grid, frequency, density), grid))


def noise(where, trip, trip_first, slope):
    """Input pair and restore noise densities from .noise at their operating points."""
    folder = spice.run(where, "noise", ["fi_stage", "restore_inv", "rail_driver"],
                       {"vin_level": where["vdd"] / 2, "trip": trip, "trip_first": trip_first})
    pair = read_columns(os.path.join(folder, "noise_pair.data"))
    restore = read_columns(os.path.join(folder, "noise_restore.data"))

    # restore noise counts up to the bandwidth of a crossing: its 4 n U_T of swing at the ramp's slope
    band = slope / (2 * 4 * N_UT)
    restore_sigma = math.sqrt(band_integral(restore["frequency"], restore["inoise_spectrum"] ** 2, NOISE_BAND[0], band))
    return {"frequency": pair["frequency"].tolist(), "pair_density": (pair["inoise_spectrum"] ** 2).tolist(),
            "restore_sigma_v": restore_sigma, "restore_band": band}


def measure(where):
    """Every model parameter at the corner, from the block benches."""
    vdd = where["vdd"]
    trip, trip_first, node_trip = trip_point(where)
    if not 0.1 * vdd < trip < 0.9 * vdd:
        raise ParameterError(f"restore trip {trip:.4g} V outside the supply's middle")
    probe = restore_probe(where)
    table = stage_table(where)
    threshold = threshold_table(where, probe, node_trip)
    driver = driver_table(where)
    rail = rail_balance(table, vdd / 2, trip)
    nodes = node_capacitance(where, trip, rail, probe, node_trip)
    nodes["c_threshold"], nodes["couplings"]["stage_threshold"] = threshold_capacitance(where, probe, trip, node_trip)
    edges = rail_edges(where, rail, nodes["couplings"])
    stage_current = interpolate(table, "rise_out", vdd / 2, rail, trip)
    reset_current = -interpolate(table, "reset_out", vdd / 2, rail, trip)
    if stage_current <= 0 or reset_current <= 0:
        raise ParameterError(f"stage current {stage_current:.3g} A rising and {reset_current:.3g} A in reset at the trip")
    slopes = (stage_current / nodes["c_stage"], reset_current / nodes["c_stage"])
    crossing = trip / slopes[0]
    outs = np.array(driver["outs"])
    drive = {"up": float(np.interp(vdd / 2, outs, driver["up"])), "down": float(np.interp(vdd / 2, outs, driver["down"]))}
    law = digota_model.Law({**nodes, "table": table, "threshold": threshold, "edges": edges})
    ramp = stage_ramp(law, vdd, rail, 3 * crossing)
    chain = phase_chain(where, node_trip, slopes, crossing, driver, drive, ramp)
    return {
        "corner": where["name"], "vdd": vdd, "trip": trip, "rail_balance": rail,
        "c_load": 10e-12, **nodes, "table": table, "threshold": threshold, "edges": edges,
        "driver": driver, "chain": chain,
        "noise": noise(where, trip, trip_first, slopes[0]), "rise_slope": slopes[0],
    }


def write(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters, handle)
