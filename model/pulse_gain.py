"""The pulse-gain bench: pulse width per mV, transistors against the model, then with the rail doubled.

    python3 model/pulse_gain.py       (run by signoff as the command bench pulse_gain)
"""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks
import digota_model
import spice
from pulses import held_widths, width_slope, widths_per_mv, write_inputs
from waveform import MeasureError, print_figures, read_data

# input levels from mid-supply, in mV, by the name that the figures carry
LEVELS_MV = {"mid": 0.0, "high": 50.0, "low": -50.0}

# The slope at each level is the line through the widths at these differences, in mV: wide
# enough to read to a few %, far inside the pair's n U_T. Widths are read at p and m, so the
# driver's dead band does not enter; no difference repeats its neighbour, so each is an edge.
DIFFERENCES_MV = (0.0, 1.0, -1.0, 2.0, -2.0)

# limit cycles held at each input, those dropped after its edge while the rail settles, least kept
HOLD_CYCLES = 12
SKIP_CYCLES = 2
LEAST_CYCLES = 4

# sides of the three kit capacitors that give the kit's capacitance against side, in um
KIT_SIDES = (4.0, 8.0, 16.0)

# the capacitor that doubles the rail: its instance and the drawn core's nets that it joins
KIT_CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RAIL, GROUND = "vsp", "vss"

# the model's C_rail with the capacitor over without it; the capacitor is sized to double it
RAIL_RATIO = (1.9, 2.1)


def segments():
    """(level, difference) of each held input, in mV, in the order that the run holds them."""
    return [(level, difference) for level in LEVELS_MV.values() for difference in DIFFERENCES_MV]


def stimulus(path, vdd):
    """PWL inputs: each segment held hold seconds, 1 us edges, the first ramped with the supply."""
    write_inputs(path, vdd, segments())


def transistor_slopes(where):
    """ns per mV at each level, open loop, out held, on the netlist of where."""
    folder = os.path.join(where["dir"], "pulse_gain")
    os.makedirs(folder, exist_ok=True)
    stimulus(os.path.join(folder, "stimulus.inc"), where["vdd"])
    folder = spice.run(where, "pulse_gain", [], {"cycles": HOLD_CYCLES, "segments": len(segments())},
                       netlist=where["netlist"], minutes=30, may_fail=("edge_a", "edge_b"))
    widths = held_widths(read_data(os.path.join(folder, "pulse_gain.data")), SKIP_CYCLES, LEAST_CYCLES)
    if sorted(widths) != sorted((round(level, 1), round(difference, 2)) for level, difference in segments()):
        raise MeasureError(f"held inputs {sorted(widths)} are not the stimulus's")
    slopes = widths_per_mv(widths)
    return {name: slopes[round(level, 1)] for name, level in LEVELS_MV.items()}


def model_slopes(parameters):
    """The same slopes from the model's phase map, each width with the rail at its fixed point."""
    phase_map = digota_model.PhaseMap(parameters)
    middle = parameters["vdd"] / 2
    slopes = {}
    for name, level in LEVELS_MV.items():
        points = [(difference, digota_model.held_width(phase_map, middle + 1e-3 * (level - difference / 2),
                                                       1e-3 * difference))
                  for difference in DIFFERENCES_MV]
        slopes[name] = width_slope(points)
    return slopes


def kit_side(where, target):
    """Side in um of the square kit capacitor of target F at the corner, from three sides' AC.

    The kit's capacitance is a quadratic in the side (area and edge, with the drawn bias).
    """
    folder = spice.run(where, "kit_cap", [], dict(zip(("side_a", "side_b", "side_c"), KIT_SIDES)))
    data = blocks.read_columns(os.path.join(folder, "kit_cap.data"))
    capacitances = [float(data[name][0]) for name in ("c_a", "c_b", "c_c")]
    if not all(0 < value < 1e-11 for value in capacitances) or not capacitances == sorted(capacitances):
        raise blocks.ParameterError(f"kit capacitors of {KIT_SIDES} um give {capacitances} F")
    fit = np.polyfit(KIT_SIDES, capacitances, 2)
    roots = [root.real for root in np.roots(fit - np.array([0, 0, target])) if abs(root.imag) < 1e-9 and root.real > 0]
    if not roots:
        raise blocks.ParameterError(f"no kit capacitor side gives {target:.3g} F")
    return round(min(roots), 2)


def rail_doubled(netlist, path, side):
    """A copy of the drawn core's netlist with the kit capacitor from the rail to vss."""
    with open(netlist) as handle:
        lines = handle.read().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "digota"]]
    if len(starts) != 1:
        raise blocks.ParameterError(f"{netlist}: {len(starts)} subcircuits digota")
    ports = lines[starts[0]].split()[2:]
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
    body = " ".join(lines[starts[0]:ends[0] if ends else len(lines)]).split()
    if not ends or GROUND not in ports or RAIL not in body:
        raise blocks.ParameterError(f"{netlist}: digota has no {GROUND} port, no net {RAIL} or no end")
    lines.insert(ends[0], f"xrail_doubled {RAIL} {GROUND} {KIT_CAPACITOR} w={side} l={side}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def compare(figures, suffix):
    """Worst |model - transistors| over transistors across the levels, in %."""
    errors = []
    for name in LEVELS_MV:
        transistors, model = figures[f"ns_per_mv_tran_{name}{suffix}"], figures[f"ns_per_mv_model_{name}{suffix}"]
        if not transistors > 0 or not model > 0:
            raise MeasureError(f"pulse width falls as the input difference rises at {name}{suffix}: "
                               f"{transistors:.4g} ns/mV transistors, {model:.4g} model")
        errors.append(100 * abs(model - transistors) / transistors)
    return max(errors)


def measure(where, suffix):
    """Block benches, model and transistor slopes on the netlist of where; the model's C_rail."""
    parameters = blocks.measure(where)
    blocks.write(parameters, os.path.join(where["dir"], "parameters.json"))
    figures = {f"c_rail{suffix}_ff": 1e15 * parameters["c_rail"]}
    for source, slopes in (("model", model_slopes(parameters)), ("tran", transistor_slopes(where))):
        figures.update({f"ns_per_mv_{source}_{name}{suffix}": value for name, value in slopes.items()})
    return figures, parameters["c_rail"]


def rail_shifts(figures):
    """The shift of each slope, in %, that the kit capacitor makes, and the worst model miss in points.

    The capacitor must double the model's C_rail: a copy that did not reach the model's node bench
    would leave its shift at nil and read as a model that ignores the rail.
    """
    ratio = figures["c_rail_rail2_ff"] / figures["c_rail_ff"]
    if not RAIL_RATIO[0] <= ratio <= RAIL_RATIO[1]:
        raise MeasureError(f"the kit capacitor takes the model's C_rail by {ratio:.3g}, not about 2")
    shifts = {"rail_ratio": ratio}
    misses = []
    for name in LEVELS_MV:
        for source in ("tran", "model"):
            shifts[f"rail_shift_{source}_{name}_pct"] = 100 * (
                figures[f"ns_per_mv_{source}_{name}_rail2"] / figures[f"ns_per_mv_{source}_{name}"] - 1)
        misses.append(abs(shifts[f"rail_shift_model_{name}_pct"] - shifts[f"rail_shift_tran_{name}_pct"]))
    shifts["rail_shift_error_pp"] = max(misses)
    return shifts


def main():
    try:
        where = spice.corner()
        print("pulse_gain: drawn core", file=sys.stderr)
        figures, rail = measure(where, "")

        # the same with the kit capacitor of the model's own C_rail on the rail, in a copy of the netlist
        side = kit_side(where, rail)
        doubled = dict(where, dir=os.path.join(where["dir"], "rail2"), netlist=os.path.join(where["dir"], "rail2.spice"))
        os.makedirs(doubled["dir"], exist_ok=True)
        rail_doubled(where["netlist"], doubled["netlist"], side)
        print(f"pulse_gain: rail doubled, kit capacitor {side} x {side} um", file=sys.stderr)
        found, _ = measure(doubled, "_rail2")
        figures.update(found)
        figures["kit_side_um"] = side

        # agreement and the shift that doubling the rail makes, at each level
        figures["error_pct"] = compare(figures, "")
        figures["error_rail2_pct"] = compare(figures, "_rail2")
        figures.update(rail_shifts(figures))
    except (spice.SimulationError, blocks.ParameterError, digota_model.ParameterError, MeasureError, OSError) as error:
        print(f"pulse_gain: {error}", file=sys.stderr)
        return 1
    return print_figures("pulse_gain", figures)


if __name__ == "__main__":
    sys.exit(main())
