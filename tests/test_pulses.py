"""Open-loop pulse measurements on synthetic pulse trains."""

import os
import shutil

import numpy as np
import pytest

from measure import MeasureError, main, read_data
from pulses import pulse, shortest_holding

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.5
MID = VDD / 2
RAMP = 10e-6
EDGE = 1e-6
PERIOD = 1e-6
FIRST = 0.3e-6          # first cycle start, off every input edge
RISE = 0.6e-6           # rising phase; the reset phase is the rest of the cycle
CROSS = 0.2e-6          # stage crossings after the phase start, at zero input
END = 0.55e-6           # the lagging restore output falls here
SEPARATION = 10e-9      # fp and fm cross this far either side of CROSS
EDGE_TIME = 0.1e-9      # edge of every synthetic logic signal and current step
NS_PER_MV = 5e-9
DRIVE = {1: 40e-9, -1: 60e-9}

# input levels in mV with the cycles that each is held, as the bench steps them
LEVELS = [(0, 12), (2, 23)] + [(level, 9) for level in (-2, 1, -1, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100)]


def proportional(millivolts, number):
    return NS_PER_MV * abs(millivolts)


def growing(millivolts, number):
    """An integrating pair: each cycle's pulse is longer by a tenth of the first, up to 0.5 us."""
    return min(proportional(millivolts, number) * (1 + 0.1 * (number - 1)), 0.5e-6)


class Wave:
    """Piecewise-linear signal built from breakpoints."""

    def __init__(self, value=0.0):
        self.points = [(0.0, value)]

    def step(self, time, value):
        self.points += [(time, self.points[-1][1]), (time + EDGE_TIME, value)]

    def ramp(self, start, stop, value):
        self.points += [(start, self.points[-1][1]), (stop, value)]

    def sample(self, time):
        times, values = zip(*self.points)
        return np.interp(time, times, values)


def train(levels=LEVELS, width=proportional, dead=None, drive=None, down_sign=1, swap=False,
          stuck_cycle=None, spike=0.0):
    """Bench columns for a limit cycle of period PERIOD whose output pulses follow the input.

    Each cycle's pulse ends at END and is width(level, number) long, number counting the cycles
    that start inside the level after its edge. The driver current starts dead[direction] after
    the pulse and ends with it; spike adds that fraction of the current over the last 5 % of the
    pulse. down_sign = -1 drives down pulses the wrong way; swap exchanges p and m; stuck_cycle
    holds p high through one cycle.
    """
    dead = dead or {1: 0.0, -1: 0.0}
    drive = drive or DRIVE

    # input level edges
    boundaries, start = [], 0.0
    for index, (millivolts, cycles) in enumerate(levels):
        begin = start if index else RAMP
        stop = begin + (EDGE if index else 0.0) + cycles * PERIOD
        boundaries.append((start, begin + (EDGE if index else 0.0), stop, millivolts))
        start = stop
    plus, minus = Wave(), Wave()
    plus.ramp(0.0, RAMP, MID)
    minus.ramp(0.0, RAMP, MID)
    for edge_start, edge_stop, _, millivolts in boundaries[1:]:
        plus.ramp(edge_start, edge_stop, MID + millivolts * 0.5e-3)
        minus.ramp(edge_start, edge_stop, MID - millivolts * 0.5e-3)

    rail, fp, fm, p, m, current = Wave(VDD), Wave(), Wave(), Wave(VDD), Wave(VDD), Wave()
    counts = {}
    cycle_start = FIRST
    while cycle_start + PERIOD < boundaries[-1][2]:
        level = next((b for b in boundaries if b[1] <= cycle_start < b[2]), None)
        rail.step(cycle_start, 0.0)
        rail.step(cycle_start + RISE, VDD)

        # stages: cross mid-supply at CROSS, either side by SEPARATION, reset in the reset phase
        fp.ramp(cycle_start, cycle_start + 2 * (CROSS + SEPARATION), VDD)
        fp.ramp(cycle_start + RISE, cycle_start + RISE + 50e-9, 0.0)
        fm.ramp(cycle_start, cycle_start + 2 * (CROSS - SEPARATION), VDD)
        fm.ramp(cycle_start + RISE, cycle_start + RISE + 50e-9, 0.0)

        # restore outputs and the driver current
        millivolts = level[3] if level else 0.0
        counts[level] = counts.get(level, 0) + 1
        pulse_width = width(millivolts, counts[level]) if millivolts else 0.0
        direction = 1 if millivolts > 0 else -1
        end, begin = cycle_start + END, cycle_start + END - pulse_width
        first, last = (m, p) if direction > 0 else (p, m)
        if swap:
            first, last = last, first
        first.step(begin, 0.0)
        if last is not p or counts[level] != stuck_cycle:
            last.step(end, 0.0)
        if pulse_width > dead[direction]:
            value = direction * drive[direction] * (down_sign if direction < 0 else 1)
            current.step(begin + dead[direction], value)
            if spike:
                current.step(end - 0.05 * pulse_width, value * (1 + spike))
            current.step(end, 0.0)
        p.step(cycle_start + RISE + 0.1e-6, VDD)
        m.step(cycle_start + RISE + 0.1e-6, VDD)
        cycle_start += PERIOD

    waves = {"v(srcp)": plus, "v(srcm)": minus, "v(xdut.fp)": fp, "v(xdut.fm)": fm,
             "v(xdut.p)": p, "v(xdut.m)": m, "v(xdut.rail_b)": rail, "i(vout)": current}
    time = np.unique(np.concatenate([[t for t, _ in wave.points] for wave in waves.values()]))
    time = time[time <= boundaries[-1][2]]
    data = {"time": time}
    data.update({name: wave.sample(time) for name, wave in waves.items()})
    data["v(ref)"] = np.full_like(time, MID)
    return data


def measured(**options):
    figures = pulse(train(**options))
    print(figures)
    return figures


def test_steady_train_gives_known_figures():
    figures = measured()
    assert figures["growth"] == pytest.approx(1.0, abs=1e-6)
    assert figures["idrv_up_na"] == pytest.approx(40.0, rel=1e-3)
    assert figures["idrv_down_na"] == pytest.approx(60.0, rel=1e-3)
    assert figures["t_x_us"] == pytest.approx(CROSS * 1e6, rel=1e-3)
    assert figures["q_min_ns"] == pytest.approx(5.0, rel=1e-3)
    assert figures["q_min_pct"] == pytest.approx(100 * 5e-9 / CROSS, rel=1e-3)
    assert figures["q_mismatch_pct"] == pytest.approx(40.0, rel=1e-3)


def test_integrating_pair_grows():
    assert measured(width=growing)["growth"] == pytest.approx(2.9 / 1.1, rel=1e-3)


def test_driver_current_read_on_the_flat_part():
    figures = measured(spike=1.0)
    assert figures["idrv_up_na"] == pytest.approx(40.0, rel=1e-3)
    assert figures["idrv_down_na"] == pytest.approx(60.0, rel=1e-3)


def test_charge_matches_current_times_width():
    # up pulses of 25 ns (5 mV) with a 4 ns dead start hold 21/25 of I_drv times their width
    figures = measured(dead={1: 4e-9, -1: 4e-9}, drive={1: 50e-9, -1: 50e-9})
    assert figures["q_min_ns"] == pytest.approx(50.0, rel=1e-3)
    assert figures["q_mismatch_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("up, down", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_shortest_good_pulse_is_the_worse_direction(up, down):
    assert measured(dead={1: up, -1: down})["q_min_ns"] == pytest.approx(100.0, rel=1e-3)


@pytest.mark.parametrize("up, down, expected", [(40e-9, 60e-9, 40.0), (60e-9, 40e-9, 40.0), (50e-9, 50e-9, 0.0)])
def test_charge_mismatch_either_way(up, down, expected):
    assert measured(drive={1: up, -1: down})["q_mismatch_pct"] == pytest.approx(expected, abs=1e-3)


def test_down_pulses_driven_the_wrong_way_show_in_mismatch():
    figures = measured(down_sign=-1)
    assert figures["q_mismatch_pct"] == pytest.approx(200.0, rel=1e-3)
    assert figures["idrv_down_na"] == pytest.approx(-60.0, rel=1e-3)


def test_swapped_restore_outputs_fail():
    with pytest.raises(MeasureError):
        pulse(train(swap=True))


def test_shortest_holding_needs_every_longer_pulse():
    pulses = [(100e-9, 1.0), (10e-9, 1.02), (25e-9, 0.8), (50e-9, 0.95)]
    assert shortest_holding(pulses, 0.1) == 50e-9


def test_no_pulse_holding_its_charge_fails():
    with pytest.raises(MeasureError):
        shortest_holding([(10e-9, 0.5), (100e-9, 0.85)], 0.1)


def test_missing_crossing_fails():
    with pytest.raises(MeasureError):
        pulse(train(stuck_cycle=5))


def test_too_few_cycles_fail():
    levels = [(0, 12), (2, 15)] + LEVELS[2:]
    with pytest.raises(MeasureError):
        pulse(train(levels=levels))


def test_missing_level_fails():
    levels = [level for level in LEVELS if abs(level[0]) != 5]
    with pytest.raises(MeasureError):
        pulse(train(levels=levels))


@pytest.mark.parametrize("name", ["time", "v(srcp)", "v(srcm)", "v(xdut.fp)", "v(xdut.fm)", "v(xdut.p)",
                                  "v(xdut.m)", "v(xdut.rail_b)", "v(ref)", "i(vout)"])
def test_missing_column_fails(name):
    data = train()
    del data[name]
    with pytest.raises(MeasureError):
        pulse(data)


def test_written_file_prints_figures(tmp_path, monkeypatch, capsys):
    data = train()
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    with open(tmp_path / "pulse.data", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "pulse"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["q_mismatch_pct"]) == pytest.approx(40.0, rel=1e-3)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_data(os.path.join(CASES, "pulse_garbled.data"))


def test_garbled_file_prints_nothing(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "pulse_garbled.data"), tmp_path / "pulse.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "pulse"]) == 1
    assert capsys.readouterr().out == ""
