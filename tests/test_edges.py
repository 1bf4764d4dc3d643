"""Follower step and slew measurements."""

import math
import os
import shutil

import numpy as np
import pytest

from edges import PHASED_LEVELS_MV, bandwidth_phases, slew, slew_phases, step, step_phases
from measure import MeasureError, main, read_data

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 0.45
MID = VDD / 2
PERIOD = 10e-6
RAMP = 10e-6
EDGE = 1e-6
HOLD = 40 * PERIOD

# input levels of the two benches, in their order
STEP_LEVELS = [MID, MID + 0.01, MID, MID + 0.05, MID + 0.06, MID + 0.05, MID - 0.05, MID - 0.04, MID - 0.05]
SLEW_LEVELS = [MID, MID - 0.1, MID + 0.1, MID - 0.1]
PHASE_LEVELS = [MID + 0.05, MID + 0.06] * 4 + [MID + 0.05]


def first_order(tau):
    return lambda t, size: 1 - np.exp(-t / tau)


def second_order(overshoot, natural):
    """Underdamped unit step response whose peak passes 1 by exactly overshoot."""
    damping = -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))
    decay, ringing = damping * natural, natural * math.sqrt(1 - damping ** 2)
    return lambda t, size: 1 - np.exp(-decay * t) * (np.cos(ringing * t) + decay / ringing * np.sin(ringing * t))


def linear(rate):
    """Slew-limited response at rate in V/s, given the step size."""
    return lambda t, size: np.clip(rate * t / size, 0, 1)


def waveforms(levels, responses, offset=0.0, ripple=0.0, points=100, phases=None):
    """Sources and a follower output with the given unit step response after each input edge.

    rail_b rises at the start of each period, and the ripple is a triangle locked to it, so its mean
    over whole cycles is zero. responses[i] shapes the move onto level i; responses[0] is unused.
    Input edge i starts phases[i] of a period after a rising edge of rail_b (0 unless given).
    """
    samples = np.arange(round((RAMP + len(levels) * HOLD) / PERIOD * points))
    time = samples * (PERIOD / points)
    starts = [RAMP + index * HOLD + (phases[index] if phases else 0) * PERIOD for index in range(len(levels))]
    source = np.interp(time, [0, RAMP], [0, levels[0]])
    out = np.interp(time, [0, RAMP], [0, levels[0] + offset])
    for index in range(1, len(levels)):
        after = time >= starts[index]
        elapsed = time[after] - starts[index]
        source[after] = levels[index - 1] + (levels[index] - levels[index - 1]) * np.clip(elapsed / EDGE, 0, 1)
        size = levels[index] - levels[index - 1]
        out[after] = levels[index - 1] + offset + size * responses[index](elapsed, abs(size))
    phase = (samples % points) / points
    out = out + ripple * (np.abs(2 * phase - 1) - 0.5) * (time > RAMP)
    rail = np.where(phase < 0.5, VDD, 0.0)
    return {"time": time, "v(src)": source, "v(out)": out, "v(xdut.rail_b)": rail, "v(ref)": np.full_like(time, MID)}


def step_responses(special=None):
    """First-order responses for every step of the step bench, with some replaced by index."""
    responses = [first_order(5e-6)] * len(STEP_LEVELS)
    for index, shape in (special or {}).items():
        responses[index] = shape
    return responses


def test_step_bandwidth_of_first_order():
    tau = 0.35 / 8e3 / math.log(9)
    figures = step(waveforms(STEP_LEVELS, step_responses({1: first_order(tau)}), offset=0.002))
    print(figures)
    assert figures["bw_khz"] == pytest.approx(8.0, rel=0.03)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["settle_err_mv"] == pytest.approx(2.0, rel=0.02)


def test_step_bandwidth_from_rise_of_2_2_tau():
    tau = 20e-6
    figures = step(waveforms(STEP_LEVELS, step_responses({1: first_order(tau)})))
    assert figures["bw_khz"] == pytest.approx(0.35 / (2.2 * tau) * 1e-3, rel=0.03)


def test_step_levels_averaged_over_whole_cycles():
    figures = step(waveforms(STEP_LEVELS, step_responses(), offset=-0.003, ripple=0.004))
    assert figures["settle_err_mv"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("worst, other", [(4, 8), (8, 4)])
def test_step_worst_overshoot_in_either_order(worst, other):
    special = {worst: second_order(0.15, 2e5), other: second_order(0.05, 2e5)}
    figures = step(waveforms(STEP_LEVELS, step_responses(special)))
    assert figures["overshoot_pct"] == pytest.approx(15.0, abs=0.5)


def test_step_overshoot_read_on_falling_step():
    figures = step(waveforms(STEP_LEVELS, step_responses({2: second_order(0.12, 2e5)})))
    assert figures["overshoot_pct"] == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("index", [1, 5])
def test_step_output_moving_against_input_fails(index):
    data = waveforms(STEP_LEVELS, step_responses())
    start = RAMP + index * HOLD
    moved = (data["time"] >= start) & (data["time"] < start + HOLD)
    data["v(out)"][moved] -= 2 * (STEP_LEVELS[index] - STEP_LEVELS[index - 1])
    with pytest.raises(MeasureError, match="output moved"):
        step(data)


def test_step_ripple_filling_the_band_fails():
    with pytest.raises(MeasureError, match="ripple"):
        step(waveforms(STEP_LEVELS, step_responses(), ripple=0.02))


def test_step_level_not_settled_fails():
    with pytest.raises(MeasureError, match="still moves"):
        step(waveforms(STEP_LEVELS, step_responses({6: first_order(300e-6)})))


def test_step_missing_level_fails():
    levels = STEP_LEVELS[:-1]
    with pytest.raises(MeasureError, match="5 steps"):
        step(waveforms(levels, [first_order(5e-6)] * len(levels)))


def test_step_without_up_step_at_mid_fails():
    levels = [2 * MID - level for level in STEP_LEVELS]
    with pytest.raises(MeasureError, match="up-steps from mid-supply"):
        step(waveforms(levels, step_responses()))


def test_slew_slopes_of_both_edges():
    responses = [None, first_order(5e-6), linear(3e3), linear(2e3)]
    figures = slew(waveforms(SLEW_LEVELS, responses))
    print(figures)
    assert figures["sr_rise_v_per_ms"] == pytest.approx(3.0, rel=0.02)
    assert figures["sr_fall_v_per_ms"] == pytest.approx(2.0, rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(0.0, abs=0.5)


def test_slew_levels_averaged_over_whole_cycles():
    responses = [None, first_order(5e-6), linear(3e3), linear(2e3)]
    figures = slew(waveforms(SLEW_LEVELS, responses, offset=0.004, ripple=0.004))
    assert figures["settle_err_mv"] == pytest.approx(4.0, abs=0.05)


def test_slew_of_first_order():
    tau = 30e-6
    figures = slew(waveforms(SLEW_LEVELS, [None, first_order(5e-6), first_order(tau), first_order(tau)]))
    expected = 0.6 * 0.2 / (tau * math.log(4)) * 1e-3
    assert figures["sr_rise_v_per_ms"] == pytest.approx(expected, rel=0.02)
    assert figures["sr_fall_v_per_ms"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("rise, fall, worst", [(0.10, 0.04, 10.0), (0.04, 0.10, 10.0)])
def test_slew_worst_overshoot_in_either_order(rise, fall, worst):
    responses = [None, first_order(5e-6), second_order(rise, 1e5), second_order(fall, 1e5)]
    figures = slew(waveforms(SLEW_LEVELS, responses))
    assert figures["overshoot_pct"] == pytest.approx(worst, abs=0.5)


def test_slew_falling_step_given_as_rising_fails():
    data = waveforms(SLEW_LEVELS, [None, first_order(5e-6), linear(3e3), linear(3e3)])
    data["v(src)"] = 2 * MID - data["v(src)"]
    with pytest.raises(MeasureError, match="output moved"):
        slew(data)


def phase_responses(special=None):
    """First-order responses for every step of the phase bench, with some replaced by index."""
    responses = [first_order(5e-6)] * len(PHASE_LEVELS)
    for index, shape in (special or {}).items():
        responses[index] = shape
    return responses


@pytest.mark.parametrize("worst, other", [(3, 6), (6, 3)])
def test_step_phases_worst_and_least_in_either_order(worst, other):
    special = {index: second_order(0.05, 2e5) for index in range(1, len(PHASE_LEVELS))}
    special.update({worst: second_order(0.40, 2e5), other: second_order(0.10, 2e5)})
    figures = step_phases(waveforms(PHASE_LEVELS, phase_responses(special)))
    assert figures["overshoot_pct"] == pytest.approx(40.0, abs=1)
    assert figures["overshoot_least_pct"] == pytest.approx(5.0, abs=0.5)


def test_step_phases_without_overshoot():
    figures = step_phases(waveforms(PHASE_LEVELS, phase_responses()))
    assert figures["overshoot_pct"] < 1


def test_step_phases_missing_step_fails():
    levels = PHASE_LEVELS[:-1]
    with pytest.raises(MeasureError, match="7 steps"):
        step_phases(waveforms(levels, [first_order(5e-6)] * len(levels)))


def test_step_phases_five_up_steps_fail():
    levels = [MID + 0.05, MID + 0.06, MID + 0.07, MID + 0.08, MID + 0.07, MID + 0.08, MID + 0.07,
              MID + 0.08, MID + 0.07]
    with pytest.raises(MeasureError, match="4 expected"):
        step_phases(waveforms(levels, [first_order(5e-6)] * len(levels)))


@pytest.mark.parametrize("measure", [step, slew, step_phases])
@pytest.mark.parametrize("name", ["v(out)", "v(src)", "v(xdut.rail_b)", "v(ref)"])
def test_missing_column_fails(measure, name):
    levels = {step: STEP_LEVELS, slew: SLEW_LEVELS, step_phases: PHASE_LEVELS}[measure]
    data = waveforms(levels, [first_order(5e-6)] * len(levels))
    del data[name]
    with pytest.raises(MeasureError, match="no column"):
        measure(data)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_data(os.path.join(CASES, "edges_garbled.data"))


@pytest.mark.parametrize("name", ["step", "slew", "step_phases"])
def test_garbled_file_prints_nothing(name, tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "edges_garbled.data"), tmp_path / f"{name}.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", name]) == 1
    assert capsys.readouterr().out == ""


# the phased bandwidth bench: eight pairs of 10 mV steps at each level, steps at odd sixteenths
PAIR_PHASES = [0.0] + [(2 * (index // 2) + 1) / 16 for index in range(16)]


def phased_runs(special=None, tau=12e-6):
    """A run of the phased bench at each level; special[(name, index)] shapes step index of that run."""
    runs = {}
    for name, millivolts in PHASED_LEVELS_MV.items():
        level = MID + 1e-3 * millivolts
        levels = [level, level + 0.01] * 8 + [level]
        responses = [first_order(tau)] * len(levels)
        for (run, index), shape in (special or {}).items():
            if run == name:
                responses[index] = shape
        runs[name] = waveforms(levels, responses, phases=PAIR_PHASES)
    return runs


def bandwidth_khz(tau):
    return 0.35 / (tau * math.log(9)) * 1e-3


def test_phased_bandwidth_of_first_order():
    figures = bandwidth_phases(phased_runs())
    print(figures["bw_khz"], figures["phase_mid_up3"])
    assert figures["bw_khz"] == pytest.approx(bandwidth_khz(12e-6), rel=0.03)
    assert len([key for key in figures if key.startswith("bw_") and key != "bw_khz"]) == 48


def test_phased_phases_an_eighth_apart_from_rising_edges():
    figures = bandwidth_phases(phased_runs())
    for name in PHASED_LEVELS_MV:
        for sense in ("up", "down"):
            for pair in range(8):
                assert figures[f"phase_{name}_{sense}{pair}"] == pytest.approx((2 * pair + 1) / 16, abs=0.01)


@pytest.mark.parametrize("slow, fast", [(("m50", 2), ("p50", 15)), (("p50", 15), ("m50", 2))])
def test_phased_worst_in_either_order(slow, fast):
    figures = bandwidth_phases(phased_runs({slow: first_order(40e-6), fast: first_order(25e-6)}))
    assert figures["bw_khz"] == pytest.approx(bandwidth_khz(40e-6), rel=0.03)
    name, index = slow
    key = f"bw_{name}_{'up' if index % 2 else 'down'}{(index - 1) // 2}_khz"
    assert figures[key] == pytest.approx(bandwidth_khz(40e-6), rel=0.03)


def test_phased_slow_falling_step_is_the_worst():
    figures = bandwidth_phases(phased_runs({("mid", 8): first_order(35e-6)}))
    assert figures["bw_khz"] == pytest.approx(bandwidth_khz(35e-6), rel=0.03)
    assert figures["bw_mid_down3_khz"] == pytest.approx(bandwidth_khz(35e-6), rel=0.03)
    assert figures["bw_mid_up3_khz"] == pytest.approx(bandwidth_khz(12e-6), rel=0.03)


def test_phased_missing_run_fails():
    runs = phased_runs()
    del runs["p50"]
    with pytest.raises(MeasureError, match="no run"):
        bandwidth_phases(runs)


def test_phased_run_at_wrong_level_fails():
    runs = phased_runs()
    runs["m50"], runs["mid"] = runs["mid"], runs["m50"]
    with pytest.raises(MeasureError, match="none expected"):
        bandwidth_phases(runs)


def test_phased_missing_step_fails():
    runs = phased_runs()
    level = MID - 0.05
    levels = [level, level + 0.01] * 7 + [level]
    runs["m50"] = waveforms(levels, [first_order(12e-6)] * len(levels), phases=PAIR_PHASES[:len(levels)])
    with pytest.raises(MeasureError, match="14 steps"):
        bandwidth_phases(runs)


def test_phased_garbled_run_prints_nothing(tmp_path, monkeypatch, capsys):
    for name in PHASED_LEVELS_MV:
        shutil.copy(os.path.join(CASES, "edges_garbled.data"), tmp_path / f"bw_phases_{name}.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "bw_phases"]) == 1
    assert capsys.readouterr().out == ""


def test_phased_missing_file_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "bw_phases"]) == 1
    assert capsys.readouterr().out == ""


# the phased slew bench: eight pairs of 200 mV steps from mid-supply - 100 mV
SLEW_PAIR_LEVELS = [MID - 0.1, MID + 0.1] * 8 + [MID - 0.1]


def phased_slew(special=None, rate=3e3):
    """A run of the phased slew bench, linear edges at rate; special[index] shapes step index."""
    responses = [linear(rate)] * len(SLEW_PAIR_LEVELS)
    for index, shape in (special or {}).items():
        responses[index] = shape
    return waveforms(SLEW_PAIR_LEVELS, responses, phases=PAIR_PHASES)


def test_phased_slew_slopes_and_phases():
    figures = slew_phases(phased_slew())
    assert figures["sr_rise_v_per_ms"] == pytest.approx(3.0, rel=0.02)
    assert figures["sr_fall_v_per_ms"] == pytest.approx(3.0, rel=0.02)
    for edge in ("rise", "fall"):
        for pair in range(8):
            assert figures[f"sr_{edge}{pair}_v_per_ms"] == pytest.approx(3.0, rel=0.02)
            assert figures[f"phase_{edge}{pair}"] == pytest.approx((2 * pair + 1) / 16, abs=0.01)


@pytest.mark.parametrize("slow, fast", [(3, 13), (13, 3)])
def test_phased_slew_worst_rise_in_either_order(slow, fast):
    figures = slew_phases(phased_slew({slow: linear(1.5e3), fast: linear(2.5e3)}))
    assert figures["sr_rise_v_per_ms"] == pytest.approx(1.5, rel=0.02)
    assert figures["sr_fall_v_per_ms"] == pytest.approx(3.0, rel=0.02)
    assert figures[f"sr_rise{(slow - 1) // 2}_v_per_ms"] == pytest.approx(1.5, rel=0.02)


@pytest.mark.parametrize("slow, fast", [(4, 14), (14, 4)])
def test_phased_slew_worst_fall_in_either_order(slow, fast):
    figures = slew_phases(phased_slew({slow: linear(1.2e3), fast: linear(2.2e3)}))
    assert figures["sr_fall_v_per_ms"] == pytest.approx(1.2, rel=0.02)
    assert figures[f"sr_fall{slow // 2 - 1}_v_per_ms"] == pytest.approx(1.2, rel=0.02)
    assert figures["sr_rise_v_per_ms"] == pytest.approx(3.0, rel=0.02)


def test_phased_slew_from_wrong_level_fails():
    data = phased_slew()
    data["v(src)"] = data["v(src)"] + 0.05
    data["v(out)"] = data["v(out)"] + 0.05
    with pytest.raises(MeasureError, match="none expected"):
        slew_phases(data)


def test_phased_slew_missing_step_fails():
    levels = SLEW_PAIR_LEVELS[:-2]
    data = waveforms(levels, [linear(3e3)] * len(levels), phases=PAIR_PHASES[:len(levels)])
    with pytest.raises(MeasureError, match="14 steps"):
        slew_phases(data)


@pytest.mark.parametrize("name", ["v(out)", "v(src)", "v(xdut.rail_b)", "v(ref)"])
def test_phased_missing_column_fails(name):
    data = phased_slew()
    del data[name]
    with pytest.raises(MeasureError, match="no column"):
        slew_phases(data)
    runs = phased_runs()
    del runs["mid"][name]
    with pytest.raises(MeasureError, match="no column"):
        bandwidth_phases(runs)


def test_phased_slew_missing_file_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "slew_phases"]) == 1
    assert capsys.readouterr().out == ""


def test_phased_slew_garbled_file_prints_nothing(tmp_path, monkeypatch, capsys):
    shutil.copy(os.path.join(CASES, "edges_garbled.data"), tmp_path / "slew_phases.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["measure.py", "slew_phases"]) == 1
    assert capsys.readouterr().out == ""
