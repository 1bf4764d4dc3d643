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

# pulse widths of the charge bench, as shares of the crossing time
WIDTHS = (0.01, 0.03, 0.08, 0.15, 0.3, 0.5, 0.8)

# weak-inversion slope factor times U_T, for the restore stage's swing only
N_UT = 0.033

# noise band of the specification's estimate
NOISE_BAND = (1.0, 5e3)

# drawn-core nets that the model's nodes stand for
NODES = {"stage": ("fp", "fm"), "rail": ("vsp",), "p": ("p",), "m": ("m",), "rail_b": ("rail_b",)}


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


def wiring(netlist, nets):
    """Sum of the drawn core's capacitors from any of nets to anything, in F."""
    total, unit = 0.0, {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "cC" and (words[1] in nets or words[2] in nets):
                value = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", words[3].lower())
                if value is None:
                    raise ParameterError(f"unreadable capacitor line: {line.strip()}")
                total += float(value.group(1)) * unit[value.group(2)]
    return total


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


def trip_point(where):
    """Inputs at which the restore output and its threshold stage's output cross mid-supply, rising input."""
    folder = spice.run(where, "restore_dc", ["restore_inv", "cm_lut", "out_driver"])
    data = read_columns(os.path.join(folder, "restore_dc.data"))
    half = where["vdd"] / 2
    return (first_crossing(data["v(in)"], data["v(p)"], half, rising=False),
            first_crossing(data["v(in)"], data["v(xdut.n1)"], half, rising=False))


def stage_table(where):
    """fi_stage and tail currents on the (input, rail, output) grid, in A, positive into the node."""
    vdd = where["vdd"]
    count = int(round(2 * INPUT_SPAN / INPUT_STEP)) + 1
    low = vdd / 2 - INPUT_SPAN
    folder = spice.run(where, "fi_table", ["fi_stage", "rail_driver"],
                       {"vin_lo": low, "vin_step": INPUT_STEP, "vin_count": count,
                        "rail_step": RAIL_STEP, "out_step": OUT_STEP})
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


def node_capacitance(where, trip, rail):
    """C_n and C_rail: device capacitance of the schematic blocks plus the drawn core's wiring."""
    extra = loads(where["netlist"], "vsp", "rb")
    folder = os.path.join(where["dir"], "node_ac")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "drawn.inc"), "w") as handle:
        handle.write("* devices of the drawn core on the rail alone\n" + "\n".join(extra) + "\n")
    folder = spice.run(where, "node_ac", ["fi_stage", "restore_inv", "rail_driver"],
                       {"vin_level": where["vdd"] / 2, "vout_level": trip, "vrail_level": rail},
                       netlist=os.path.join(folder, "drawn.inc"))
    data = read_columns(os.path.join(folder, "node_ac.data"))
    devices_stage, devices_rail = float(data["c_stage"][0]), float(data["c_rail"][0])
    if not (0 < devices_stage < 1e-12 and 0 < devices_rail < 1e-12):
        raise ParameterError(f"node capacitance {devices_stage:.3g} F and {devices_rail:.3g} F out of range")
    stage_wiring = wiring(where["netlist"], ("fp",)) / 2 + wiring(where["netlist"], ("fm",)) / 2
    return {
        "c_stage": devices_stage + stage_wiring,
        "c_rail": devices_rail + wiring(where["netlist"], ("vsp",)),
        "c_stage_wiring": stage_wiring,
    }


def stage_ramp(table, nodes, vdd, rail, duration, steps=400):
    """(time, level) of a stage output in a rising phase at mid-supply, both inputs equal.

    The law's own integration of the stage table, so that the charge bench's restore stages
    see the ramp that the stages make, slowing as the outputs near the rail.
    """
    stages = digota_model.Stages(table)
    capacitance = {"c_stage": nodes["c_stage"], "c_rail": nodes["c_rail"]}
    state = np.array([[rail], [0.0], [0.0]])
    inputs = np.array([vdd / 2])
    step = duration / steps
    points = [(0.0, 0.0)]
    for number in range(steps):
        slope = digota_model.derivatives(stages, capacitance, "rise", inputs, inputs, state)
        guess = state + step * slope
        state = state + step / 2 * (slope + digota_model.derivatives(stages, capacitance, "rise", inputs, inputs, guess))
        points.append(((number + 1) * step, float(state[1, 0])))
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
        for name, start in starts.items():
            points[name] += [(start + moment, level) for moment, level in ramp] + [(down, top), (down + fall, 0)]
        cycles.append((time, down + fall + gap, width))
        time = down + fall + 2 * gap
    with open(path, "w") as handle:
        for name in ("fp", "fm"):
            pairs = " ".join(f"{t:.9g} {v:.6g}" for t, v in points[name])
            handle.write(f"v{name} {name} 0 pwl({pairs})\n")
    return cycles, time


def phase_chain(where, trip, slopes, crossing, driver, drive, ramp):
    """Phase delays and charge per pulse through restore_inv, cm_lut and out_driver."""
    vdd = where["vdd"]
    widths = [0.0] + [sign * share * crossing for share in WIDTHS for sign in (1, -1)]
    folder = os.path.join(where["dir"], "phase_chain")
    os.makedirs(folder, exist_ok=True)
    cycles, stop = stimulus(os.path.join(folder, "stimulus.inc"), ramp, slopes[1], widths, crossing)
    netlist = where["netlist"]
    folder = spice.run(where, "phase_chain", ["restore_inv", "cm_lut", "rail_driver", "out_driver"],
                       {"tstop": stop, "tmax": min(crossing / 500, vdd / slopes[1] / 5),
                        "cp": wiring(netlist, ("p",)), "cm": wiring(netlist, ("m",)), "cb": wiring(netlist, ("rail_b",))})
    data = read_columns(os.path.join(folder, "phase_chain.data"))
    time = data["time"]
    ends, starts, charges, records = [], [], [], {1: [], -1: []}
    outs = np.array(driver["outs"])
    idle = {state: float(np.interp(vdd / 2, outs, driver[state])) for state in ("wait", "done", "reset")}
    for begin, finish, width in cycles:
        window = (time >= begin) & (time <= finish)
        t, fp, fm, rail = time[window], data["v(fp)"][window], data["v(fm)"][window], data["v(rail_b)"][window]
        lag_up = max(first_crossing(t, fp, trip, True), first_crossing(t, fm, trip, True))
        rail_up = first_crossing(t, rail, vdd / 2, True)
        ends.append(rail_up - lag_up)
        later = t > rail_up
        lag_down = max(first_crossing(t[later], fp[later], trip, False), first_crossing(t[later], fm[later], trip, False))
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
    return {"end_delay": float(np.mean(ends)), "start_delay": float(np.mean(starts)),
            "zero_charge": zero, "pulses": pulses}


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
    trip, trip_first = trip_point(where)
    if not 0.1 * vdd < trip < 0.9 * vdd:
        raise ParameterError(f"restore trip {trip:.4g} V outside the supply's middle")
    table = stage_table(where)
    driver = driver_table(where)
    rail = rail_balance(table, vdd / 2, trip)
    nodes = node_capacitance(where, trip, rail)
    stage_current = interpolate(table, "rise_out", vdd / 2, rail, trip)
    reset_current = -interpolate(table, "reset_out", vdd / 2, rail, trip)
    if stage_current <= 0 or reset_current <= 0:
        raise ParameterError(f"stage current {stage_current:.3g} A rising and {reset_current:.3g} A in reset at the trip")
    slopes = (stage_current / nodes["c_stage"], reset_current / nodes["c_stage"])
    crossing = trip / slopes[0]
    outs = np.array(driver["outs"])
    drive = {"up": float(np.interp(vdd / 2, outs, driver["up"])), "down": float(np.interp(vdd / 2, outs, driver["down"]))}
    ramp = stage_ramp(table, nodes, vdd, rail, 3 * crossing)
    chain = phase_chain(where, trip, slopes, crossing, driver, drive, ramp)
    return {
        "corner": where["name"], "vdd": vdd, "trip": trip, "rail_balance": rail,
        "c_load": 10e-12, **nodes, "table": table, "driver": driver, "chain": chain,
        "noise": noise(where, trip, trip_first, slopes[0]), "rise_slope": slopes[0],
    }


def write(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters, handle)
