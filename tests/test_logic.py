"""Look-up logic measurement."""

import os

import numpy as np
import pytest

from logic import lut
from measure import MeasureError, main, read_data

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.45
STEP = 10e-9
RAMP = 10e-6
HOLD = 20e-6
EDGE = 1e-6

# every state and single-input change, as the bench steps them
SCHEDULE = ["00", "01", "00", "10", "00", "11", "01", "11", "10", "11",
            "00", "01", "11", "10", "00", "10", "11", "01", "00"]


def c_element(states):
    """rail_b of a correct look-up: low once both inputs are high, high once both are low."""
    levels, level = [], None
    for state in states:
        level = {"11": 0, "00": 1}.get(state, level)
        levels.append(level)
    return levels


def swapped(states):
    return [1 - level for level in c_element(states)]


def waveforms(states=SCHEDULE, law=c_element, high=VDD, low=0.0, slews=None, holds=None):
    """Sources with 1 us edges and a rail_b that ramps at a fixed rate toward each state's level."""
    holds = holds or [HOLD] * len(states)
    starts = RAMP + np.concatenate(([0.0], np.cumsum(holds[:-1])))
    stop = RAMP + sum(holds)
    time = np.arange(0.0, stop, STEP)
    plus = np.zeros_like(time)
    minus = np.zeros_like(time)
    for index, state in enumerate(states):
        for wave, bit in zip((plus, minus), state):
            level = VDD * int(bit)
            before = wave[np.searchsorted(time, starts[index]) - 1] if index else 0.0
            share = np.clip((time - starts[index]) / EDGE, 0, 1)
            after = time >= starts[index]
            wave[after] = (before + (level - before) * share)[after]

    # rail_b target from the sources' vdd/2 crossings
    codes = [f"{int(p > VDD / 2)}{int(m > VDD / 2)}" for p, m in zip(plus, minus)]
    levels = law(states)
    slews = slews or [400e-9] * len(states)
    target = np.empty_like(time)
    rate = np.empty_like(time)
    state = 0
    for sample, code in enumerate(codes):
        if state + 1 < len(states) and code == states[state + 1] and time[sample] > starts[state + 1]:
            state += 1
        target[sample] = high if levels[state] else low
        rate[sample] = VDD / slews[state]
    rail = np.empty_like(time)
    rail[0] = target[0]
    for sample in range(1, len(time)):
        move = rate[sample] * STEP
        rail[sample] = rail[sample - 1] + np.clip(target[sample] - rail[sample - 1], -move, move)

    supply = np.minimum(time / RAMP, 1.0) * VDD
    return {"time": time, "v(src_p)": plus, "v(src_m)": minus, "v(rail_b)": rail, "v(vdd)": supply}


def test_correct_c_element_has_no_errors():
    figures = lut(waveforms())
    print(figures)
    assert figures["errors"] == 0
    assert figures["settle_ns"] == pytest.approx(360, abs=15)
    assert figures["hold_ns"] == pytest.approx(19.5e3, abs=20)


def test_swapped_set_and_reset_is_wrong_in_every_state():
    figures = lut(waveforms(law=swapped))
    print(figures)
    assert figures["errors"] == len(SCHEDULE)


def test_rail_stuck_mid_way_counts_as_errors():
    data = waveforms()
    data["v(rail_b)"] = np.full_like(data["time"], VDD / 2)
    assert lut(data)["errors"] == len(SCHEDULE)


def test_weak_high_level_is_undecided():
    highs = sum(c_element(SCHEDULE))
    assert lut(waveforms(high=0.85 * VDD))["errors"] == 0
    assert lut(waveforms(high=0.75 * VDD))["errors"] == highs
    assert lut(waveforms(low=0.25 * VDD))["errors"] == len(SCHEDULE) - highs


def test_slowest_settling_in_either_order():
    # a slow set early, then a slow reset at the end
    early = [400e-9] * len(SCHEDULE)
    early[5] = 1.2e-6
    late = [400e-9] * len(SCHEDULE)
    late[-1] = 1.2e-6
    assert lut(waveforms(slews=early))["settle_ns"] == pytest.approx(1080, abs=15)
    assert lut(waveforms(slews=late))["settle_ns"] == pytest.approx(1080, abs=15)


def test_shortest_hold_in_either_order():
    # a state is held from its input crossing, half an edge in, to the next edge
    early = [HOLD] * len(SCHEDULE)
    early[2] = 8e-6
    late = [HOLD] * len(SCHEDULE)
    late[-3] = 8e-6
    assert lut(waveforms(holds=early))["hold_ns"] == pytest.approx(7.5e3, abs=20)
    assert lut(waveforms(holds=late))["hold_ns"] == pytest.approx(7.5e3, abs=20)


def test_missing_column_fails():
    data = waveforms()
    del data["v(rail_b)"]
    with pytest.raises(MeasureError):
        lut(data)


def test_too_few_states_fail():
    with pytest.raises(MeasureError):
        lut(waveforms(states=SCHEDULE[:10]))


def test_missing_change_fails():
    # every state, but set goes to reset through 01
    detour = SCHEDULE[:10] + ["01"] + SCHEDULE[10:]
    with pytest.raises(MeasureError, match="not exercised"):
        lut(waveforms(states=detour))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_data(os.path.join(CASES, "lut_garbled.data"))


def test_garbled_file_prints_nothing(tmp_path, monkeypatch, capsys):
    with open(os.path.join(CASES, "lut_garbled.data")) as source:
        (tmp_path / "lut.data").write_text(source.read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "lut"]) == 1
    assert capsys.readouterr().out == ""
