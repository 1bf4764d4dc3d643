"""Open-loop study: charge per cycle, G, headroom and switching level on synthetic limit cycles."""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import study
from waveform import MeasureError, read_data

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.45
MID = VDD / 2
RAMP = 10e-6
HOLD = 12e-6
PERIOD = 1e-6
RISE = 0.8e-6
FALL = 0.4e-6
EDGE = 1e-9
LEVEL_MV = 50.0
VSP = 0.41
V_SW = 0.33
DIFFERENCES = (0.0, 1.0, 5.0)

# charge per cycle: G times C_L per mV, up and down unequal, plus a charge at zero difference
G_UP, G_DOWN = 0.8, 1.2
Q_ZERO = -2e-15


def charge_of(difference, scale=1.0):
    gain = G_UP if difference > 0 else G_DOWN
    return scale * gain * study.LOAD * 1e-3 * difference + Q_ZERO


def run_data(scale=1.0, width_ns_per_mv=100.0, differences=DIFFERENCES, swap=False):
    """Columns of the study deck for one level: each difference held HOLD, cycles of PERIOD."""
    held = study.segments(differences)
    rows = [(0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD, 0.0)]
    for number, difference in enumerate(held):
        begin = RAMP + number * HOLD
        plus = MID + 1e-3 * (LEVEL_MV + difference / 2)
        minus = MID + 1e-3 * (LEVEL_MV - difference / 2)
        current = charge_of(difference, scale) / PERIOD
        rows.append((begin + 1e-6, plus, minus, VDD, VDD, VDD, VDD, current))
        width = 1e-9 * width_ns_per_mv * difference
        start = begin + 1.5e-6
        while start + PERIOD < begin + HOLD:
            # p falls later than m for a positive difference: an up pulse
            p_fall, m_fall = start + FALL + width / 2, start + FALL - width / 2
            if swap:
                p_fall, m_fall = m_fall, p_fall
            for time in sorted({start, start + EDGE, p_fall, p_fall + EDGE, m_fall, m_fall + EDGE,
                                start + RISE, start + RISE + EDGE, start + PERIOD - EDGE}):
                rail = VDD if time >= start + RISE + EDGE or time <= start else 0.0
                p = VDD if time <= p_fall or time >= start + RISE + EDGE else 0.0
                m = VDD if time <= m_fall or time >= start + RISE + EDGE else 0.0
                rows.append((time, plus, minus, p, m, rail, VDD, current))
            start += PERIOD
        rows.append((begin + HOLD - 1e-9, plus, minus, VDD, VDD, VDD, VDD, current))
    table = np.array(rows)
    table[0, 1:3] = 0.0
    names = ("time", "v(srcp)", "v(srcm)", "v(xdut.p)", "v(xdut.m)", "v(xdut.rail_b)", "v(vdd)", "i(vout)")
    data = {name: table[:, index] for index, name in enumerate(names)}
    data["v(vdd)"] = np.full_like(data["time"], VDD)
    data["v(ref)"] = np.full_like(data["time"], MID)
    data["v(xdut.vsp)"] = np.full_like(data["time"], VSP)
    data["v(xdut.fp)"] = np.full_like(data["time"], V_SW)
    data["v(xdut.fm)"] = np.full_like(data["time"], V_SW)
    return data


def table_of(data, differences=DIFFERENCES):
    return study.level_table(data, differences, skip=1, least=4)


def test_segments_alternate_about_zero():
    assert study.segments((0, 1, 2, 200)) == [0.0, 1.0, -1.0, 2.0, -2.0, 200.0, -200.0]


def test_known_gains_up_and_down():
    found = study.gains(table_of(run_data()))
    print(found)
    assert found["up"] == pytest.approx(G_UP, rel=1e-3)
    assert found["down"] == pytest.approx(G_DOWN, rel=1e-3)


def test_gains_in_the_other_order():
    global G_UP, G_DOWN
    saved = G_UP, G_DOWN
    G_UP, G_DOWN = saved[1], saved[0]
    try:
        found = study.gains(table_of(run_data()))
    finally:
        G_UP, G_DOWN = saved
    assert found["up"] == pytest.approx(saved[1], rel=1e-3)
    assert found["down"] == pytest.approx(saved[0], rel=1e-3)


def test_twice_the_charge_gives_twice_the_gain():
    found = study.gains(table_of(run_data(scale=2.0)))
    assert found["up"] == pytest.approx(2 * G_UP, rel=1e-3)
    assert found["down"] == pytest.approx(2 * G_DOWN, rel=1e-3)


def test_charge_of_the_wrong_sign_gives_a_negative_gain():
    found = study.gains(table_of(run_data(scale=-1.0)))
    assert found["up"] < 0 and found["down"] < 0


def test_widths_headroom_and_switching_level():
    table = table_of(run_data())
    assert table[5.0]["width"] == pytest.approx(500e-9, rel=1e-3)
    assert table[-5.0]["width"] == pytest.approx(-500e-9, rel=1e-3)
    assert table[1.0]["headroom"] == pytest.approx(VDD - VSP, abs=1e-9)
    assert table[1.0]["v_sw"] == pytest.approx(V_SW, abs=1e-9)
    assert table[1.0]["rail_to_sw"] == pytest.approx(VSP - V_SW, abs=1e-9)
    assert table[1.0]["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_swapped_restore_outputs_swap_the_width_sign():
    table = table_of(run_data(swap=True))
    assert table[5.0]["width"] == pytest.approx(-500e-9, rel=1e-3)


def test_difference_missing_from_the_run_fails():
    with pytest.raises(MeasureError):
        table_of(run_data(differences=(0.0, 1.0)), differences=DIFFERENCES)


def test_segment_without_cycles_gets_a_reason_and_no_gain():
    data = run_data()
    # rail_b held high over the whole +1 mV segment, so it has no whole cycle
    inside = (data["time"] > RAMP + HOLD + 1.2e-6) & (data["time"] < RAMP + 2 * HOLD - 1e-8)
    data["v(xdut.rail_b)"] = np.where(inside, VDD, data["v(xdut.rail_b)"])
    table = table_of(data)
    assert "reason" in table[1.0]
    assert "no figure" in study.markdown({LEVEL_MV: table})
    with pytest.raises(MeasureError):
        study.gains(table)


def test_missing_column_fails():
    data = run_data()
    del data["v(xdut.vsp)"]
    with pytest.raises(MeasureError):
        table_of(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "study.data"
    shutil.copy(os.path.join(CASES, "pulse_garbled.data"), path)
    with pytest.raises(MeasureError):
        table_of(read_data(str(path)))
