"""Look-up logic checks."""

import numpy as np

from waveform import MeasureError, column

# a logic level counts only beyond these shares of vdd
LOW, HIGH = 0.2, 0.8

# settled means within this share of vdd of the expected rail
SETTLED = 0.1

# an input is steady while it stays within this share of vdd of its level
STEADY = 0.01

# rail_b for the inputs (sp, sm) that decide it: both high sets (low), both low resets (high)
LAW = {(1, 1): 0, (0, 0): 1}

# (inputs, rail_b held, next inputs): every single-input change from each held state,
# and the direct changes between set and reset
NEEDED = {
    ((0, 0), 1, (0, 1)), ((0, 0), 1, (1, 0)),
    ((0, 1), 1, (0, 0)), ((0, 1), 1, (1, 1)),
    ((1, 0), 1, (0, 0)), ((1, 0), 1, (1, 1)),
    ((1, 1), 0, (0, 1)), ((1, 1), 0, (1, 0)),
    ((0, 1), 0, (1, 1)), ((0, 1), 0, (0, 0)),
    ((1, 0), 0, (1, 1)), ((1, 0), 0, (0, 0)),
    ((0, 0), 1, (1, 1)), ((1, 1), 0, (0, 0)),
}


def input_states(time, plus, minus, vdd):
    """(first, last, (sp, sm)) sample indices of each input state.

    A state starts where an input crosses vdd/2 and ends at the last sample before the next edge
    leaves the state's levels, so that rail_b is read before the inputs move again."""
    bits = np.stack([plus > vdd / 2, minus > vdd / 2], axis=1).astype(int)
    change = np.nonzero(np.any(bits[1:] != bits[:-1], axis=1))[0] + 1
    states = []
    for first, end in zip(np.concatenate(([0], change)), np.concatenate((change, [len(time)]))):
        code = (int(bits[first, 0]), int(bits[first, 1]))
        levels = [float(np.median(wave[first:end])) for wave in (plus, minus)]
        if any(min(level, vdd - level) > 0.1 * vdd for level in levels):
            raise MeasureError(f"inputs at {levels[0]:.3g} V and {levels[1]:.3g} V are no logic levels")
        steady = np.ones(end - first, dtype=bool)
        for wave, level in zip((plus, minus), levels):
            steady &= np.abs(wave[first:end] - level) < STEADY * vdd
        if not np.any(steady):
            raise MeasureError(f"inputs never steady in the state from {time[first]:.4g} s")
        states.append((int(first), int(first + np.nonzero(steady)[0][-1]), code))
    return states


def lut(data):
    """Wrong rail_b levels at the ends of the input states, the slowest settling and the shortest state."""
    time = column(data, "time")
    plus, minus = column(data, "v(src_p)"), column(data, "v(src_m)")
    rail = column(data, "v(rail_b)")
    supply = column(data, "v(vdd)")

    # supply after its ramp
    vdd = float(supply[-1])
    if not vdd > 0 or abs(float(np.median(supply[len(supply) // 2:])) - vdd) > 0.01 * vdd:
        raise MeasureError("the supply is not steady over the second half of the run")

    states = input_states(time, plus, minus, vdd)
    if len(states) < len(NEEDED) + 1:
        raise MeasureError(f"{len(states)} input states, at least {len(NEEDED) + 1} needed")

    # follow the law, holding rail_b in the mixed states
    errors, settles, holds, covered = 0, [], [], set()
    expected, previous = None, None
    for index, (first, last, code) in enumerate(states):
        if expected is not None:
            covered.add((previous, expected, code))
        expected = LAW.get(code, expected)
        previous = code
        if expected is None:
            continue

        # read the level at the end of the state; an undecided level is wrong
        level = rail[last]
        found = 0 if level < LOW * vdd else 1 if level > HIGH * vdd else None
        if found != expected:
            errors += 1
            continue

        # time from the input crossing to the last entry into the settled band, after power-up
        if index == 0:
            continue
        away = np.nonzero(np.abs(rail[first:last + 1] - vdd * expected) > SETTLED * vdd)[0]
        settled = first if len(away) == 0 else min(first + int(away[-1]) + 1, last)
        settles.append(float(time[settled] - time[first]))
        holds.append(float(time[last] - time[first]))

    missing = NEEDED - covered
    if missing:
        raise MeasureError(f"{len(missing)} input changes not exercised, one is {sorted(missing)[0]}")
    figures = {"errors": errors}
    if settles:
        figures["settle_ns"] = 1e9 * max(settles)
        figures["hold_ns"] = 1e9 * min(holds)
    return figures
