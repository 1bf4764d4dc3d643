"""Follower step and slew measurements."""

import numpy as np

from waveform import MeasureError, column, crossings, mean_between, plateaus, whole_cycles


def held_levels(data, average, drift):
    """(start, stop, input level, settled output, raw ripple) of every level held after the supply ramp.

    The settled output is the mean of the raw output over the last whole limit cycles of the level,
    counted on rail_b's rising edges. A level whose two halves of that window differ by more than
    drift has not settled, and fails.
    """
    time, out = column(data, "time"), column(data, "v(out)")
    half = float(np.median(column(data, "v(ref)")))
    edges = crossings(time, column(data, "v(xdut.rail_b)"), half)
    held = []
    for start, stop, level in plateaus(time, column(data, "v(src)"), min_length=5e-6):
        if level < half / 2:
            continue
        first, last = whole_cycles(edges, start, stop, average)
        middle = whole_cycles(edges, start, stop, average // 2)[0]
        early, late = mean_between(time, out, first, middle), mean_between(time, out, middle, last)
        if abs(late - early) > drift:
            raise MeasureError(f"output at input {level:.4g} V still moves by {(late - early) * 1e3:.3g} mV "
                               f"between the halves of its last {average} cycles")
        window = (time >= first) & (time <= last)
        held.append((start, stop, level, mean_between(time, out, first, last), float(np.ptp(out[window]))))
    return held, half


def steps(held, smallest, largest):
    """Each input step between two held levels whose size is within the bounds.

    A step runs from the start of its input edge (the end of the previous level) to the end of its
    own level, and carries the start of the previous level, both input levels, both settled outputs
    and the larger raw ripple.
    """
    found = []
    for previous, current in zip(held, held[1:]):
        if smallest <= abs(current[2] - previous[2]) <= largest:
            found.append({
                "origin": previous[0], "begin": previous[1], "stop": current[1],
                "from": previous[2], "to": current[2],
                "before": previous[3], "after": current[3],
                "ripple": max(previous[4], current[4]),
            })
    return found


def direction(move):
    """+1 for a rising step, -1 for a falling one; an output that moves against its input fails."""
    before, after = move["before"], move["after"]
    if after == before or (after > before) != (move["to"] > move["from"]):
        raise MeasureError(f"output moved from {before:.4g} V to {after:.4g} V "
                           f"for an input step from {move['from']:.4g} V to {move['to']:.4g} V")
    return 1 if after > before else -1


def passing_times(time, out, move, low, high):
    """Times at which the raw output passes the low and high fractions of a step, in its direction.

    The high time is the first pass of the high fraction after the input edge begins, and the low time
    is the last pass of the low fraction before it, searched back over the old level: ripple on the
    old level can then only lengthen the edge. Ripple as large as the band between the two fractions
    would let the limit cycle alone make both passes, so that fails.
    """
    before, after = move["before"], move["after"]
    rising = direction(move) > 0
    band = (high - low) * abs(after - before)
    if move["ripple"] >= band:
        raise MeasureError(f"raw ripple of {move['ripple'] * 1e3:.3g} mV p-p around the step at {move['begin']:.4g} s "
                           f"fills the {band * 1e3:.3g} mV between its {low:.0%} and {high:.0%} levels")
    window = (time >= move["origin"]) & (time <= move["stop"])
    times, wave = time[window], out[window]
    level_low = before + low * (after - before)
    level_high = before + high * (after - before)
    highs = crossings(times, wave, level_high, rising)
    highs = highs[highs >= move["begin"]]
    if len(highs) == 0:
        raise MeasureError(f"output never passes {level_high:.4g} V after the step at {move['begin']:.4g} s")
    lows = crossings(times, wave, level_low, rising)
    lows = lows[lows <= highs[0]]
    if len(lows) == 0:
        raise MeasureError(f"output never passes {level_low:.4g} V before {highs[0]:.4g} s")
    return float(lows[-1]), float(highs[0])


def overshoot_pct(time, out, move):
    """Peak of the raw output beyond the settled final level, over the settled step, in %."""
    before, after = move["before"], move["after"]
    window = (time >= move["begin"]) & (time <= move["stop"])
    if not np.any(window):
        raise MeasureError(f"no output from {move['begin']:.4g} s to {move['stop']:.4g} s")
    beyond = (out[window] - after) * direction(move)
    return 100 * max(float(np.max(beyond)), 0.0) / abs(after - before)


def small_steps(data, count, average, drift):
    """Time, raw output, held levels, mid-supply and the 10 mV steps of a bench that holds count of them."""
    time, out = column(data, "time"), column(data, "v(out)")
    held, half = held_levels(data, average, drift)
    small = steps(held, 0.005, 0.02)
    if len(small) != count:
        raise MeasureError(f"{len(small)} steps of 10 mV found, {count} expected")
    return time, out, held, half, small


def step(data, average=20, drift=1e-3):
    """Bandwidth of the 10 mV up-step at mid-supply, worst overshoot and settling error of every 10 mV step."""
    time, out, held, half, small = small_steps(data, 6, average, drift)
    middle = [one for one in small if one["to"] > one["from"] and abs(one["from"] - half) < 1e-3]
    if len(middle) != 1:
        raise MeasureError(f"{len(middle)} up-steps from mid-supply found, 1 expected")
    low, high = passing_times(time, out, middle[0], 0.1, 0.9)
    return {
        "bw_khz": 0.35 / (high - low) * 1e-3,
        "overshoot_pct": max(overshoot_pct(time, out, one) for one in small),
        "settle_err_mv": 1e3 * max(abs(settled - level) for _, _, level, settled, _ in held),
    }


def step_phases(data, average=20, drift=1e-3):
    """Worst and least overshoot of the eight 10 mV steps at mid-supply + 50 mV, each at another phase."""
    time, out, _, _, small = small_steps(data, 8, average, drift)
    rising = sum(move["to"] > move["from"] for move in small)
    if rising != 4:
        raise MeasureError(f"{rising} of the 8 steps rise, 4 expected")
    overshoots = [overshoot_pct(time, out, move) for move in small]
    return {"overshoot_pct": max(overshoots), "overshoot_least_pct": min(overshoots)}


def slew(data, average=20, drift=2e-3):
    """20-80 % slope of the raw output on both edges of the 200 mV step, their worst overshoot and settling error."""
    time, out = column(data, "time"), column(data, "v(out)")
    held, _ = held_levels(data, average, drift)
    large = steps(held, 0.15, 0.25)
    rises = [one for one in large if one["to"] > one["from"]]
    falls = [one for one in large if one["to"] < one["from"]]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling 200 mV steps found, 1 of each expected")
    figures = {}
    for name, one in (("sr_rise_v_per_ms", rises[0]), ("sr_fall_v_per_ms", falls[0])):
        low, high = passing_times(time, out, one, 0.2, 0.8)
        figures[name] = 0.6 * abs(one["after"] - one["before"]) / (high - low) * 1e-3
    figures["overshoot_pct"] = max(overshoot_pct(time, out, one) for one in large)
    figures["settle_err_mv"] = 1e3 * max(abs(settled - level) for _, _, level, settled, _ in held)
    return figures


# levels of the phased bandwidth bench, in mV from mid-supply, by the names of its runs
PHASED_LEVELS_MV = {"m50": -50, "mid": 0, "p50": 50}


def cycle_phase(edges, moment):
    """Share of a limit cycle from the last rising edge of rail_b before moment to moment.

    The cycle is the one before that edge, which the step has not yet disturbed: a large step
    stretches the cycle in which it arrives.
    """
    earlier = edges[edges <= moment]
    if len(earlier) < 2:
        raise MeasureError(f"no whole limit cycle before {moment:.4g} s")
    return float((moment - earlier[-1]) / (earlier[-1] - earlier[-2]))


def phased_steps(data, pairs, smallest, largest, level, average, drift):
    """Time, raw output and each step of a phased bench as (up or down, its count, the step, its phase).

    The bench steps up from level and back, pairs times each, in turn; each phase is from cycle_phase at
    the start of the input edge.
    """
    time, out = column(data, "time"), column(data, "v(out)")
    held, half = held_levels(data, average, drift)
    found = steps(held, smallest, largest)
    if len(found) != 2 * pairs:
        raise MeasureError(f"{len(found)} steps of {smallest * 1e3:.0f} to {largest * 1e3:.0f} mV found, {2 * pairs} expected")
    edges = crossings(time, column(data, "v(xdut.rail_b)"), half)
    counts, phased = {"up": 0, "down": 0}, []
    for move in found:
        sense = "up" if move["to"] > move["from"] else "down"
        if abs((move["from"] if sense == "up" else move["to"]) - level) > 1e-3:
            raise MeasureError(f"a step from {move['from']:.4g} V to {move['to']:.4g} V, none expected away from {level:.4g} V")
        phased.append((sense, counts[sense], move, cycle_phase(edges, move["begin"])))
        counts[sense] += 1
    if counts["up"] != pairs:
        raise MeasureError(f"{counts['up']} up-steps and {counts['down']} down-steps, {pairs} of each expected")
    return time, out, phased, half


def bandwidth_phases(runs, pairs=8, average=20, drift=1e-3):
    """Bandwidth and phase of every 10 mV step of the phased bench, and the worst bandwidth.

    runs maps each name of PHASED_LEVELS_MV to its waveform. Each bandwidth is 0.35 over the 10-90 %
    time between the settled levels.
    """
    figures = {}
    for name, millivolts in PHASED_LEVELS_MV.items():
        if name not in runs:
            raise MeasureError(f"no run at mid-supply {millivolts:+d} mV")
        level = float(np.median(column(runs[name], "v(ref)"))) + 1e-3 * millivolts
        time, out, phased, _ = phased_steps(runs[name], pairs, 0.005, 0.02, level, average, drift)
        for sense, count, move, phase in phased:
            low, high = passing_times(time, out, move, 0.1, 0.9)
            figures[f"bw_{name}_{sense}{count}_khz"] = 0.35 / (high - low) * 1e-3
            figures[f"phase_{name}_{sense}{count}"] = phase
    worst = min(value for key, value in figures.items() if key.startswith("bw_"))
    return {"bw_khz": worst, **figures}


def slew_phases(data, pairs=8, average=20, drift=2e-3):
    """20-80 % slope and phase of every 200 mV step of the phased slew bench, and the worst of each edge."""
    level = float(np.median(column(data, "v(ref)"))) - 0.1
    time, out, phased, _ = phased_steps(data, pairs, 0.15, 0.25, level, average, drift)
    figures = {}
    for sense, count, move, phase in phased:
        edge = "rise" if sense == "up" else "fall"
        low, high = passing_times(time, out, move, 0.2, 0.8)
        figures[f"sr_{edge}{count}_v_per_ms"] = 0.6 * abs(move["after"] - move["before"]) / (high - low) * 1e-3
        figures[f"phase_{edge}{count}"] = phase
    worst = {f"sr_{edge}_v_per_ms": min(value for key, value in figures.items() if key.startswith(f"sr_{edge}"))
             for edge in ("rise", "fall")}
    return {**worst, **figures}
