"""Bench measurements on the waveforms that the decks write; the post script of every bench.

    python3 benches/measure.py BENCH [DATA]

A bench of several runs reads one file a run, BENCH_RUN.data, and takes no DATA.
"""

import math
import os
import sys

import numpy as np

import edges
import logic
import pulses
from waveform import MeasureError, column, crossings, mean_between, plateaus, print_figures, read_data, thd_pct, whole_cycles


def follow(data, average=20, ripple=10):
    """Worst settled error, worst raw ripple and the limit-cycle frequency at mid-supply."""
    time, out = column(data, "time"), column(data, "v(out)")
    half = float(np.median(column(data, "v(ref)")))
    edges = crossings(time, column(data, "v(xdut.rail_b)"), half)
    levels = plateaus(time, column(data, "v(src)"), min_length=10e-6)
    levels = [level for level in levels if level[2] > half / 2]
    if len(levels) != 3:
        raise MeasureError(f"{len(levels)} input levels found, 3 expected")
    errors, ripples, frequency = [], [], None
    for start, stop, level in levels:
        first, last = whole_cycles(edges, start, stop, average)
        errors.append(abs(mean_between(time, out, first, last) - level))
        first, last = whole_cycles(edges, start, stop, ripple)
        window = (time >= first) & (time <= last)
        ripples.append(float(np.ptp(out[window])))
        if abs(level - half) < 1e-3:
            frequency = ripple / (last - first)
            supply = -mean_between(time, column(data, "i(vdd)"), first, last)
    if frequency is None:
        raise MeasureError("no input level at mid-supply")
    return {
        "err_mv": 1e3 * max(errors),
        "ripple_mv": 1e3 * max(ripples),
        "f_lc_khz": 1e-3 * frequency,
        "idd_na": 1e9 * supply,
    }


# input levels of the levels bench, in mV from mid-supply, in the order that it holds them
WINDOW_LEVELS_MV = (0, 50, 100, -50, -100)


def window_levels(data, average=20, ripple=10, drift=0.5e-3, tolerance=1e-3):
    """Settled error and raw ripple at each level of the levels bench, and the worst of each.

    The ripple is the raw output's peak-to-peak over the last ripple whole cycles of the level,
    its own cycles; the error is the mean over the last average cycles, which must have settled
    against the average before them. A level that has not settled prints no error of its own,
    and then no worst error; the reason goes to stderr. Levels are named p50, m100 and so on.
    """
    time, out = column(data, "time"), column(data, "v(out)")
    half = float(np.median(column(data, "v(ref)")))
    edges = crossings(time, column(data, "v(xdut.rail_b)"), half)
    levels = plateaus(time, column(data, "v(src)"), min_length=10e-6)
    levels = [level for level in levels if level[2] > half / 2]
    found = [round(1e3 * (level - half)) for _, _, level in levels]
    if len(levels) != len(WINDOW_LEVELS_MV) or any(abs(1e3 * (level - half) - want) > 1e3 * tolerance
                                                   for (_, _, level), want in zip(levels, WINDOW_LEVELS_MV)):
        raise MeasureError(f"input levels {found} mV from mid-supply, {list(WINDOW_LEVELS_MV)} expected")
    figures, errors = {}, []
    for (start, stop, level), millivolts in zip(levels, WINDOW_LEVELS_MV):
        name = "mid" if millivolts == 0 else f"{'p' if millivolts > 0 else 'm'}{abs(millivolts)}"
        first, last = whole_cycles(edges, start, stop, ripple)
        window = (time >= first) & (time <= last)
        figures[f"ripple_{name}_mv"] = 1e3 * float(np.ptp(out[window]))
        settled_out = settled_or_none(time, out, edges, (start, stop), average, drift, f"levels: input {millivolts:+d} mV")
        if settled_out is None:
            continue
        figures[f"err_{name}_mv"] = 1e3 * (settled_out - level)
        errors.append(abs(figures[f"err_{name}_mv"]))
    figures["ripple_mv"] = max(value for key, value in figures.items() if key.startswith("ripple_"))
    if len(errors) == len(WINDOW_LEVELS_MV):
        figures["err_mv"] = max(errors)
    return figures


def settled_or_none(time, wave, edges, window, average, drift, label):
    """held_level's mean over the window, or None with the reason on stderr if it has not settled."""
    try:
        return held_level(time, wave, edges, window[0], window[1], average, drift)[0]
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return None


def held_level(time, wave, edges, start, stop, average, drift):
    """Mean of wave over the last whole cycles between start and stop, and that window.

    The wave must have settled: its mean over those cycles may differ from that over the
    cycles before them by no more than drift, else the figure is not decided.
    """
    earlier, first = whole_cycles(edges, start, stop, 2 * average)
    first, last = whole_cycles(edges, start, stop, average)
    level = mean_between(time, wave, first, last)
    change = level - mean_between(time, wave, earlier, first)
    if abs(change) > drift:
        raise MeasureError(f"output still moves {1e3 * change:.3g} mV over the {average} cycles before {last:.4g} s")
    return level, first, last


def settled(data, average=20, drift=0.5e-3):
    """Settled mean output and input at the end of the run, their window, and the cycle rate."""
    time = column(data, "time")
    edges = crossings(time, column(data, "v(xdut.rail_b)"), float(np.median(column(data, "v(ref)"))))
    level, first, last = held_level(time, column(data, "v(out)"), edges, time[0], time[-1], average, drift)
    return {
        "out": level,
        "in": mean_between(time, column(data, "v(src)"), first, last),
        "f_lc": average / (last - first),
        "first": first,
        "last": last,
    }


def offset(data):
    """Signed follower offset at mid-supply."""
    levels = settled(data)
    return {"offset_mv": 1e3 * (levels["out"] - levels["in"])}


def idd(data):
    """Supply current and input current over whole limit cycles at mid-supply.

    The input current is the mean into the P input through the source vin: positive flows into
    the pin. Its kick-back each cycle averages out over whole cycles; what is left is leakage.
    """
    levels = settled(data)
    time = column(data, "time")
    supply = -mean_between(time, column(data, "i(vdd)"), levels["first"], levels["last"])
    into_pin = -mean_between(time, column(data, "i(vin)"), levels["first"], levels["last"])
    return {"idd_na": 1e9 * supply, "f_lc_khz": 1e-3 * levels["f_lc"], "iin_pa": 1e12 * into_pin}


def startup(data, window=30, needed=20, limit=0.025):
    """Whether the limit cycle still runs at the end and the output holds mid-supply."""
    time, out = column(data, "time"), column(data, "v(out)")
    half = float(np.median(column(data, "v(ref)")))
    edges = crossings(time, column(data, "v(xdut.rail_b)"), half)
    stop = float(time[-1])
    if len(edges) > 2:
        period = float(np.median(np.diff(edges)))
        first = max(stop - window * period, float(time[0]))
    else:
        first = stop - (stop - float(time[0])) / 5
    running = int(np.count_nonzero(edges >= first)) >= needed
    error = abs(mean_between(time, out, first, stop) - mean_between(time, column(data, "v(src)"), first, stop))
    return {
        "start_ok": 1.0 if running and error <= limit else 0.0,
        "start_err_mv": 1e3 * error,
        "start_us": 1e6 * (float(edges[0]) if len(edges) else stop),
    }


def psr(data, average=20, drift=0.5e-3):
    """Move of the settled output for the supply step, and its ratio to the step."""
    time, supply = column(data, "time"), column(data, "v(vdd)")
    low, high = float(np.min(supply[time > time[-1] / 10])), float(np.max(supply))
    if high - low < 0.05:
        raise MeasureError(f"supply moves {high - low:.3g} V, no step found")
    step = float(crossings(time, supply, (low + high) / 2)[0])
    edges = crossings(time, column(data, "v(xdut.rail_b)"), float(np.median(column(data, "v(ref)"))))
    out, source = column(data, "v(out)"), column(data, "v(src)")
    before, first, last = held_level(time, out, edges, time[0], step, average, drift)
    before -= mean_between(time, source, first, last)
    after, first, last = held_level(time, out, edges, step, time[-1], average, drift)
    after -= mean_between(time, source, first, last)
    move = after - before
    return {"dvout_mv": 1e3 * abs(move), "psrr_db": 20 * math.log10((high - low) / max(abs(move), 1e-9))}


# input levels of the range bench, as shares of vdd, after its start-up level at mid-supply
RANGE_LEVELS = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def input_range(data, average=10, drift=0.5e-3, tolerance=1e-3):
    """Signed settled error at each input level of the range bench, and the worst magnitude.

    A level whose output has not settled, or whose limit cycle has stopped, prints no error of its
    own, and then no worst either; the reason goes to stderr.
    """
    time, out = column(data, "time"), column(data, "v(out)")
    half = float(np.median(column(data, "v(ref)")))
    edges = crossings(time, column(data, "v(xdut.rail_b)"), half)
    levels = plateaus(time, column(data, "v(src)"), min_length=10e-6)[1:]
    expected = [share * 2 * half for share in RANGE_LEVELS]
    found = [level for _, _, level in levels]
    if len(found) != len(expected) or any(abs(a - b) > tolerance for a, b in zip(found, expected)):
        raise MeasureError(f"input levels {', '.join(f'{level:.4g}' for level in found)} V, "
                           f"{len(expected)} from {expected[0]:.4g} to {expected[-1]:.4g} V expected")
    figures = {}
    for share, (start, stop, level) in zip(RANGE_LEVELS, levels):
        settled_out = settled_or_none(time, out, edges, (start, stop), average, drift, f"range: input {share:.1f} vdd")
        if settled_out is None:
            continue
        figures[f"err_{round(100 * share)}_mv"] = 1e3 * (settled_out - level)
    if len(figures) == len(RANGE_LEVELS):
        figures["err_mv"] = max(abs(value) for value in figures.values())
    return figures


def thd(data, frequency=100.0):
    """THD of the raw output over the last whole period of the sine."""
    time = column(data, "time")
    return {"thd_pct": thd_pct(time, column(data, "v(out)"), frequency, float(time[-1]) - 1 / frequency - 1e-9)}


# every bench's measurement, by the bench's name
BENCHES = {"follow": follow, "levels": window_levels, "offset": offset, "idd": idd, "startup": startup, "psr": psr, "range": input_range,
           "step": edges.step, "step_phases": edges.step_phases, "slew": edges.slew,
           "pulse": pulses.pulse, "lut": logic.lut, "thd": thd, "bw_phases": edges.bandwidth_phases,
           "slew_phases": edges.slew_phases}

# benches whose decks write one file a run, by the names of the runs
RUNS = {"bw_phases": tuple(edges.PHASED_LEVELS_MV)}


def main(argv):
    measure = BENCHES.get(argv[1]) if len(argv) in (2, 3) else None
    if measure is None or (argv[1] in RUNS and len(argv) == 3):
        print(f"usage: measure.py {'|'.join(BENCHES)} [DATA]", file=sys.stderr)
        return 2
    name = argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, argv[2] if len(argv) == 3 else f"{name}.data")
    try:
        if name in RUNS:
            figures = measure({run: read_data(os.path.join(folder, f"{name}_{run}.data")) for run in RUNS[name]})
        else:
            figures = measure(read_data(path))
    except (OSError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return print_figures(name, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
