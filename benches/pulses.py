"""Open-loop pulse measurements."""

from collections import namedtuple

import numpy as np

from waveform import MeasureError, column, crossings, mean_between, plateaus

# input levels that the figures read, in mV of differential input
GROWTH_MV = 2
MATCH_MV = 5

# cycles of each level: dropped after its edge, least kept, averaged for t_x, compared for growth
SETTLE_CYCLES = 1
MIN_CYCLES = 4
CROSSING_CYCLES = 8
GROWTH_CYCLES = (2, 20)

# charge per pulse against I_drv times its width
CHARGE_TOLERANCE = 0.1

Pulse = namedtuple("Pulse", "cycle width direction begin end charge")


def cycles(time, rail, half):
    """(start, middle, stop) of every whole limit cycle, cut at rail_b's mid-supply crossings.

    rail_b falling starts the rising phase, in which the stages ramp and the output driver is
    enabled; rail_b rising at middle starts the reset phase, which ends at stop.
    """
    falls, rises = crossings(time, rail, half, rising=False), crossings(time, rail, half, rising=True)
    found = []
    for start, stop in zip(falls, falls[1:]):
        middle = rises[(rises > start) & (rises < stop)]
        if len(middle) != 1:
            raise MeasureError(f"rail_b rises {len(middle)} times in the cycle from {start:.6g} s to {stop:.6g} s")
        found.append((float(start), float(middle[0]), float(stop)))
    return found


def levels(time, difference):
    """(start, stop, level in mV) of each differential input level held past its 1 us edge."""
    return [(start, stop, 1e3 * level) for start, stop, level in
            plateaus(time, difference, min_length=1.5e-6, tolerance=1e-6)]


def level_at(held, millivolts):
    """The first held level within 0.1 mV of the one asked for."""
    for level in held:
        if abs(level[2] - millivolts) < 0.1:
            return level
    raise MeasureError(f"no input level of {millivolts:g} mV held")


def cycles_within(all_cycles, level, skip, least):
    """The whole cycles inside a held level, after the first skip of them."""
    start, stop, millivolts = level
    inside = [cycle for cycle in all_cycles if cycle[0] >= start and cycle[2] <= stop][skip:]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} whole cycles at {millivolts:g} mV after {skip} dropped, {least} needed")
    return inside


def crossing_in(time, wave, level, start, stop, rising, name):
    """The one crossing of wave in the given direction from start to stop."""
    window = (time >= start) & (time <= stop)
    found = crossings(time[window], wave[window], level, rising)
    if len(found) != 1:
        raise MeasureError(f"{name} crosses {len(found)} times from {start:.6g} s to {stop:.6g} s")
    return float(found[0])


def pulse_of(data, half, cycle):
    """(width, direction, begin, end) of a cycle's output pulse: the time in which p and m differ.

    p and m fall once a cycle, after their stages cross mid-supply in the rising phase, and may do
    so after the phase has ended. The pulse pulls out up (direction +1) while p is high and m low,
    that is when m falls first, and down (-1) when p falls first.
    """
    time, (start, _, stop) = column(data, "time"), cycle
    at_p = crossing_in(time, column(data, "v(xdut.p)"), half, start, stop, False, "p")
    at_m = crossing_in(time, column(data, "v(xdut.m)"), half, start, stop, False, "m")
    return abs(at_m - at_p), (1 if at_m < at_p else -1), min(at_p, at_m), max(at_p, at_m)


def charge(time, current, cycle):
    """Charge into out over a whole cycle, so that gate feedthrough cancels."""
    start, _, stop = cycle
    return mean_between(time, current, start, stop) * (stop - start)


def flat_current(time, current, cycle, begin, end):
    """Mean current over the middle half of the part of a pulse that falls in the rising phase."""
    end = min(end, cycle[1])
    if end <= begin:
        raise MeasureError(f"the pulse at {begin:.6g} s starts after its rising phase has ended")
    quarter = (end - begin) / 4
    return mean_between(time, current, begin + quarter, end - quarter)


def crossing_time(data, half, all_cycles, held):
    """Mean delay from the start of a rising phase to both stages' mid-supply crossings, at zero input."""
    time = column(data, "time")
    inside = cycles_within(all_cycles, level_at(held, 0), 0, CROSSING_CYCLES)[-CROSSING_CYCLES:]
    delays = []
    for start, middle, _ in inside:
        for name in ("v(xdut.fp)", "v(xdut.fm)"):
            delays.append(crossing_in(time, column(data, name), half, start, middle, True, name) - start)
    return float(np.mean(delays))


def shortest_holding(pulses, tolerance):
    """Shortest width from which every longer pulse holds charge / (I_drv width) within tolerance."""
    ordered = sorted(pulses)
    passing = [abs(ratio - 1) <= tolerance for _, ratio in ordered]
    if not passing[-1]:
        raise MeasureError(f"even the longest pulse, {ordered[-1][0] * 1e9:.4g} ns, delivers "
                           f"{ordered[-1][1]:.3g} of I_drv times its width")
    index = len(passing)
    while index > 0 and passing[index - 1]:
        index -= 1
    return ordered[index][0]


def pulse(data):
    """Pulse growth, driver currents, crossing time and charge per pulse, open loop, out held at mid-supply."""
    time, current = column(data, "time"), column(data, "i(vout)")
    half = float(np.median(column(data, "v(ref)")))
    held = levels(time, column(data, "v(srcp)") - column(data, "v(srcm)"))
    all_cycles = cycles(time, column(data, "v(xdut.rail_b)"), half)

    # growth at 2 mV, counted from the first cycle after the input edge
    growing = cycles_within(all_cycles, level_at(held, GROWTH_MV), 0, GROWTH_CYCLES[1])
    early, late = (pulse_of(data, half, growing[number - 1])[0] for number in GROWTH_CYCLES)
    if early <= 0:
        raise MeasureError(f"no pulse in cycle {GROWTH_CYCLES[0]} at {GROWTH_MV} mV")

    # every settled pulse of every level but zero
    records = {}
    for level in held:
        if abs(level[2]) >= 0.1:
            records[level] = [Pulse(cycle, *pulse_of(data, half, cycle), charge(time, current, cycle))
                              for cycle in cycles_within(all_cycles, level, SETTLE_CYCLES, MIN_CYCLES)]
    if not records:
        raise MeasureError("no differential input level held")

    # driver currents on the largest levels of each sign
    top, bottom = max(records, key=lambda level: level[2]), min(records, key=lambda level: level[2])
    if top[2] <= 0 or bottom[2] >= 0:
        raise MeasureError("the input does not reach both signs")
    drive = {}
    for sign, level in ((1, top), (-1, bottom)):
        drive[sign] = sign * np.mean([flat_current(time, current, record.cycle, record.begin, record.end)
                                      for record in records[level]])

    # charge against I_drv times the width, each direction on its own driver
    ratios = {1: [], -1: []}
    for level_records in records.values():
        for record in level_records:
            expected = record.direction * drive[record.direction] * record.width
            ratios[record.direction].append((record.width, record.charge / expected if expected != 0 else np.inf))
    for direction, found in ratios.items():
        if not found:
            raise MeasureError(f"no {'up' if direction > 0 else 'down'} pulse at any level")
    shortest = max(shortest_holding(found, CHARGE_TOLERANCE) for found in ratios.values())

    # up against down charge at equal and opposite inputs
    charge_up, charge_down = (sign * np.mean([record.charge for record in records[level_at(held, sign * MATCH_MV)]])
                              for sign in (1, -1))
    if charge_up == 0 and charge_down == 0:
        raise MeasureError(f"no charge at +-{MATCH_MV} mV")
    mismatch = abs(charge_up - charge_down) / ((abs(charge_up) + abs(charge_down)) / 2)

    crossing = crossing_time(data, half, all_cycles, held)
    return {
        "growth": late / early,
        "idrv_up_na": 1e9 * drive[1],
        "idrv_down_na": 1e9 * drive[-1],
        "t_x_us": 1e6 * crossing,
        "q_min_ns": 1e9 * shortest,
        "q_min_pct": 100 * shortest / crossing,
        "q_mismatch_pct": 100 * mismatch,
    }


def held_inputs(time, plus, minus, half):
    """(start, stop, level, difference) of each stretch in which both inputs hold, in mV.

    The level is the inputs' mean less half; the difference is plus less minus.
    """
    differences = plateaus(time, plus - minus, min_length=1.5e-6, tolerance=1e-6)
    commons = plateaus(time, (plus + minus) / 2, min_length=1.5e-6, tolerance=1e-6)
    found = []
    for start, stop, difference in differences:
        for begin, end, common in commons:
            low, high = max(start, begin), min(stop, end)
            if high - low >= 1.5e-6:
                found.append((low, high, 1e3 * (common - half), 1e3 * difference))
    return found


def held_widths(data, skip, least):
    """Mean signed pulse width t_p - t_m, in s, of each held input, keyed by (level, difference) in mV.

    The width is read at the restore outputs p and m, as pulse_of reads it: the charge that the
    output driver makes of it, with the dead band of its down pulses, does not enter. Each held
    input drops skip cycles after its edge, while the floating rail settles, and needs least more.
    """
    time = column(data, "time")
    half = float(np.median(column(data, "v(ref)")))
    all_cycles = cycles(time, column(data, "v(xdut.rail_b)"), half)
    found = {}
    for start, stop, level, difference in held_inputs(time, column(data, "v(srcp)"), column(data, "v(srcm)"), half):
        key = (round(level, 1), round(difference, 2))
        if key in found:
            raise MeasureError(f"the input level {key[0]:g} mV with {key[1]:g} mV of difference is held twice")
        widths = []
        for cycle in cycles_within(all_cycles, (start, stop, difference), skip, least):
            width, direction, _, _ = pulse_of(data, half, cycle)
            widths.append(direction * width)
        found[key] = float(np.mean(widths))
    if not found:
        raise MeasureError("no input held")
    return found


def width_slope(points):
    """ns of signed pulse width per mV of input difference: the least-squares line through
    (difference in mV, width in s) at one input level, at least three differences, both signs."""
    differences = np.array([difference for difference, _ in points], float)
    widths = np.array([width for _, width in points], float)
    if len(set(differences)) < 3 or not differences.min() < 0 < differences.max():
        raise MeasureError(f"differences {sorted(set(differences))} mV: three or more, of both signs, needed")
    return float(1e9 * np.polyfit(differences, widths, 1)[0])


def widths_per_mv(widths):
    """width_slope at each input level of held_widths, keyed by the level in mV."""
    by_level = {}
    for (level, difference), width in widths.items():
        by_level.setdefault(level, []).append((difference, width))
    return {level: width_slope(points) for level, points in by_level.items()}


def write_inputs(path, vdd, held):
    """PWL sources vinp and vinm on srcp and srcm for held (level, difference) pairs in mV.

    Each pair is held hold seconds after the supply ramp (tramp), joined by 1 us edges; the level
    is from mid-supply and the difference is inp less inm, half on each side.
    """
    lines = []
    for name, node, sign in (("vinp", "srcp", 1), ("vinm", "srcm", -1)):
        volts = [vdd / 2 + 1e-3 * (level + sign * difference / 2) for level, difference in held]
        points = [f"0 0 {{tramp}} {volts[0]:.9g}"]
        for number in range(1, len(volts)):
            edge = f"tramp+{number}*hold"
            points.append(f"{{{edge}}} {volts[number - 1]:.9g} {{{edge}+1u}} {volts[number]:.9g}")
        lines.append(f"{name} {node} 0 pwl({points[0]}\n" + "".join(f"+ {point}\n" for point in points[1:]) + "+ )")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
