"""Pulse width per mV at three input levels, on synthetic limit cycles with known slopes."""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import blocks
import pulse_gain
from pulses import held_widths, width_slope, widths_per_mv
from waveform import MeasureError, read_data

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.5
MID = VDD / 2
RAMP = 10e-6
HOLD = 12e-6
PERIOD = 1e-6
RISE = 0.6e-6
FALL = 0.4e-6           # p and m fall here in the cycle, less half the signed width
EDGE = 1e-9

# ns per mV at each level in mV, and the width at zero difference (an offset of the restore stages)
SLOPES = {0.0: 6.0, 50.0: 9.0, -50.0: 4.5}
OFFSET = -4e-9


def cycle_rows(start, width, swap=False):
    """(time, p, m, rail_b) corners of one limit cycle whose p falls width later than m."""
    p_fall, m_fall = start + FALL + width / 2, start + FALL - width / 2
    if swap:
        p_fall, m_fall = m_fall, p_fall
    times = sorted({start, start + EDGE, p_fall, p_fall + EDGE, m_fall, m_fall + EDGE,
                    start + RISE, start + RISE + EDGE, start + PERIOD - EDGE})
    rows = []
    for time in times:
        rail = VDD if time >= start + RISE + EDGE or time <= start else 0.0
        p = VDD if time <= p_fall or time >= start + RISE + EDGE else 0.0
        m = VDD if time <= m_fall or time >= start + RISE + EDGE else 0.0
        rows.append((time, p, m, rail))
    return rows


def run_data(slopes=SLOPES, scale=1.0, swap=False, differences=pulse_gain.DIFFERENCES_MV):
    """Bench columns for the stimulus of the pulse-gain run: each input held HOLD, cycles of PERIOD."""
    held = [(level, difference) for level in slopes for difference in differences]
    rows = [(0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD)]
    for number, (level, difference) in enumerate(held):
        begin = RAMP + number * HOLD
        plus, minus = MID + 1e-3 * (level + difference / 2), MID + 1e-3 * (level - difference / 2)
        rows.append((begin + 1e-6, plus, minus, VDD, VDD, VDD, VDD))
        width = scale * (1e-9 * slopes[level] * difference + OFFSET)
        start = begin + 1.5e-6
        while start + PERIOD < begin + HOLD:
            rows += [(time, plus, minus, p, m, rail, MID) for time, p, m, rail in cycle_rows(start, width, swap)]
            start += PERIOD
        rows.append((begin + HOLD - 1e-9, plus, minus, VDD, VDD, VDD, VDD))
    table = np.array(rows)
    table[:, 6] = MID
    table[0, 1:3] = 0.0
    names = ("time", "v(srcp)", "v(srcm)", "v(xdut.p)", "v(xdut.m)", "v(xdut.rail_b)", "v(ref)")
    return {name: table[:, index] for index, name in enumerate(names)}


def slopes_of(data):
    return widths_per_mv(held_widths(data, pulse_gain.SKIP_CYCLES, pulse_gain.LEAST_CYCLES))


def test_known_slopes_at_each_level():
    found = slopes_of(run_data())
    print(found)
    assert sorted(found) == sorted(SLOPES)
    for level, slope in SLOPES.items():
        assert found[level] == pytest.approx(slope, rel=1e-6)


def test_twice_the_widths_give_twice_the_slope():
    found = slopes_of(run_data(scale=2.0))
    for level, slope in SLOPES.items():
        assert found[level] == pytest.approx(2 * slope, rel=1e-6)


def test_swapped_restore_outputs_give_the_opposite_sign():
    found = slopes_of(run_data(swap=True))
    for level, slope in SLOPES.items():
        assert found[level] == pytest.approx(-slope, rel=1e-6)


def test_offset_does_not_enter_the_slope():
    # a line through the widths: the zero-difference width (OFFSET) is no part of the slope
    assert width_slope([(-1, -3e-9), (0, 1e-9), (1, 5e-9)]) == pytest.approx(4.0)


def test_one_sign_of_difference_fails():
    with pytest.raises(MeasureError):
        width_slope([(0, 0.0), (1, 5e-9), (2, 10e-9)])


def test_input_held_twice_fails():
    with pytest.raises(MeasureError):
        slopes_of(run_data(differences=(0.0, 1.0, -1.0, 1.0)))


def test_cycle_without_a_restore_edge_fails():
    data = run_data()
    # m held high through the third cycle's rising phase, so that it does not fall in that cycle
    inside = (data["time"] > RAMP + 3.2e-6) & (data["time"] < RAMP + 3.5e-6 + RISE + EDGE / 2)
    data["v(xdut.m)"] = np.where(inside, VDD, data["v(xdut.m)"])
    with pytest.raises(MeasureError):
        slopes_of(data)


def test_missing_column_fails():
    data = run_data()
    del data["v(xdut.p)"]
    with pytest.raises(MeasureError):
        slopes_of(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pulse_gain.data"
    shutil.copy(os.path.join(CASES, "pulse_garbled.data"), path)
    with pytest.raises(MeasureError):
        slopes_of(read_data(str(path)))


@pytest.mark.parametrize("transistors, model, expected", [(4.0, 5.0, 25.0), (5.0, 4.0, 20.0)])
def test_error_is_the_worst_level_either_way(transistors, model, expected):
    figures = {}
    for name in pulse_gain.LEVELS_MV:
        figures[f"ns_per_mv_tran_{name}"], figures[f"ns_per_mv_model_{name}"] = 6.0, 6.3
    figures["ns_per_mv_tran_low"], figures["ns_per_mv_model_low"] = transistors, model
    assert pulse_gain.compare(figures, "") == pytest.approx(expected)


def test_error_of_a_falling_slope_fails():
    figures = {f"ns_per_mv_{source}_{name}": 6.0 for source in ("tran", "model") for name in pulse_gain.LEVELS_MV}
    figures["ns_per_mv_tran_high"] = -6.0
    with pytest.raises(MeasureError):
        pulse_gain.compare(figures, "")


def shifted(tran, model, ratio=2.0):
    """Slopes of 6 ns/mV that the doubled rail moves by tran and model, in %, at the low level."""
    figures = {"c_rail_ff": 100.0, "c_rail_rail2_ff": 100.0 * ratio}
    for name in pulse_gain.LEVELS_MV:
        for source, shift in (("tran", tran if name == "low" else 10.0), ("model", model if name == "low" else 10.0)):
            figures[f"ns_per_mv_{source}_{name}"] = 6.0
            figures[f"ns_per_mv_{source}_{name}_rail2"] = 6.0 * (1 + shift / 100)
    return figures


@pytest.mark.parametrize("tran, model", [(24.0, 6.0), (6.0, 24.0)])
def test_rail_shift_miss_is_the_worst_level_either_way(tran, model):
    shifts = pulse_gain.rail_shifts(shifted(tran, model))
    assert shifts["rail_shift_error_pp"] == pytest.approx(18.0)
    assert shifts["rail_shift_tran_low_pct"] == pytest.approx(tran)


def test_rail_shift_keeps_its_sign():
    shifts = pulse_gain.rail_shifts(shifted(-12.0, 12.0))
    assert shifts["rail_shift_tran_low_pct"] == pytest.approx(-12.0)
    assert shifts["rail_shift_error_pp"] == pytest.approx(24.0)


@pytest.mark.parametrize("ratio", [1.0, 4.0])
def test_capacitor_that_does_not_double_the_rail_fails(ratio):
    with pytest.raises(MeasureError):
        pulse_gain.rail_shifts(shifted(10.0, 10.0, ratio))


def netlist(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return str(path)


CORE = """* core
.subckt digota inp inm out vdd vss
X1 vsp inp fp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
X2 vsp vsp vsp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5
Cw1 vsp vss 2.5f
.ends
"""


def test_doubled_netlist_carries_the_kit_capacitor_onto_the_rail(tmp_path):
    copy = str(tmp_path / "rail2.spice")
    pulse_gain.rail_doubled(netlist(tmp_path, CORE), copy, 7.5)
    lines = open(copy).read().splitlines()
    assert lines.index("xrail_doubled vsp vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5") == lines.index(".ends") - 1
    # the model's rail sees the capacitor as it sees the dummy device, and wiring() does not count it twice
    loads = blocks.loads(copy, "vsp", "rb")
    assert "xrb_xrail_doubled rb 0 sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5" in loads
    assert "xrb_X2 rb rb rb vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5" in loads
    assert len(loads) == 2
    assert blocks.wiring(copy, ("vsp",)) == pytest.approx(2.5e-15)


def test_netlist_without_the_rail_fails(tmp_path):
    with pytest.raises(blocks.ParameterError):
        pulse_gain.rail_doubled(netlist(tmp_path, CORE.replace("vsp", "vx")), str(tmp_path / "copy.spice"), 7.5)


def test_netlist_without_digota_fails(tmp_path):
    with pytest.raises(blocks.ParameterError):
        pulse_gain.rail_doubled(netlist(tmp_path, CORE.replace("digota", "other")), str(tmp_path / "copy.spice"), 7.5)
