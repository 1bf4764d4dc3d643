"""The shared waveform module: reading the decks' wrdata files and the primitives that every bench's
measurement uses."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    """The waveform does not hold what the figure needs."""


def read_data(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path} has no header line starting with time")
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path} has an unreadable row: {error}") from error
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has {rows.shape[1] if rows.size else 0} columns for {len(names)} names")
    if np.any(np.diff(rows[:, 0]) < 0) or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} has a time axis that goes back, or a value that is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(data, name):
    """One named column of the waveform data."""
    if name not in data:
        raise MeasureError(f"no column {name} in the waveform data")
    return data[name]


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level in the given direction, interpolated."""
    above = wave > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    t0, t1, w0, w1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (level - w0) * (t1 - t0) / (w1 - w0)


def mean_between(time, wave, start, stop):
    """Time average of wave from start to stop, by the trapezoid rule on the simulator's points."""
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError(f"no waveform from {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, wave)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def plateaus(time, wave, min_length, tolerance=1e-4):
    """(start, stop, level) of each stretch where wave stays within tolerance for min_length."""
    found, begin = [], 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(wave[index] - wave[begin]) > tolerance:
            if time[index - 1] - time[begin] >= min_length:
                found.append((float(time[begin]), float(time[index - 1]), float(wave[begin])))
            begin = index
    return found


def whole_cycles(edges, start, stop, count):
    """The last count whole cycles between start and stop, as (first edge, last edge)."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < count + 1:
        raise MeasureError(f"{len(inside)} limit-cycle edges from {start:.4g} s to {stop:.4g} s, {count + 1} needed")
    return float(inside[-count - 1]), float(inside[-1])


def thd_pct(time, wave, frequency, start, periods=1, harmonics=10, points=1 << 15):
    """Total harmonic distortion of wave over whole periods of frequency from start, in %.

    The wave is resampled on a uniform grid by linear interpolation; harmonics 2 to harmonics
    against the fundamental.
    """
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"no waveform over {periods} period(s) from {start:.4g} s")
    grid = start + np.arange(points * periods) * (1 / frequency / points)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, wave)))
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise MeasureError("no fundamental in the waveform")
    distortion = np.sqrt(np.sum(spectrum[[periods * order for order in range(2, harmonics + 1)]] ** 2))
    return float(100 * distortion / fundamental)


def print_figures(name, figures):
    """Print each figure as "key = value" for the sign-off; 1, with nothing printed, if one is not finite."""
    for key, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {key} is not finite", file=sys.stderr)
            return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0
