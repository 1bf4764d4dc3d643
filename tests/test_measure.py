"""Tests of the level measurements on synthetic waveforms."""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

import measure

VDD = 0.5


def square(time, frequency):
    """A rail_b-like square wave between 0 and VDD."""
    return VDD * (np.sin(2 * np.pi * frequency * time) > 0)


def waves(stop, frequency=100e3, step=2e-8):
    time = np.arange(0, stop, step)
    return {"time": time, "v(xdut.rail_b)": square(time, frequency), "v(ref)": np.full_like(time, VDD / 2)}


def held(out_offset, current=100e-9, frequency=100e3, into_pin=2e-12):
    data = waves(1e-3, frequency)
    data["v(src)"] = np.full_like(data["time"], VDD / 2)
    data["v(out)"] = VDD / 2 + out_offset + 5e-3 * (data["v(xdut.rail_b)"] > 0)
    data["i(vdd)"] = np.full_like(data["time"], -current)
    # kick-back of 1 nA each way in every cycle on top of the mean into the pin
    data["i(vin)"] = -into_pin + 1e-9 * np.where(data["v(xdut.rail_b)"] > 0, 1.0, -1.0)
    return data


def three_levels(errors, ripple=(2e-3, 2e-3, 2e-3)):
    """Input at mid, mid + 50 mV and mid - 50 mV, 300 us each, output off by errors."""
    data = waves(900e-6)
    time = data["time"]
    index = np.minimum((time // 300e-6).astype(int), 2)
    levels = np.array([VDD / 2, VDD / 2 + 0.05, VDD / 2 - 0.05])[index]
    wobble = np.sin(2 * np.pi * 100e3 * time) * np.array(ripple)[index] / 2
    data["v(src)"] = levels
    data["v(out)"] = levels + np.array(errors)[index] + wobble
    data["i(vdd)"] = np.full_like(time, -120e-9)
    return data


def write(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]))


def test_follow_known_errors():
    figures = measure.follow(three_levels([1e-3, -7e-3, 3e-3]))
    assert figures["err_mv"] == pytest.approx(7.0, abs=0.1)
    assert figures["f_lc_khz"] == pytest.approx(100.0, rel=0.01)
    assert figures["idd_na"] == pytest.approx(120.0, rel=0.01)
    assert figures["ripple_mv"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("order", [(1e-3, 2e-3, 6e-3), (6e-3, 2e-3, 1e-3)])
def test_follow_worst_in_both_orders(order):
    assert measure.follow(three_levels(order))["err_mv"] == pytest.approx(6.0, abs=0.1)
    ripple = measure.follow(three_levels([0, 0, 0], ripple=[x * 2 for x in order]))["ripple_mv"]
    assert ripple == pytest.approx(12.0, rel=0.05)


def test_offset_keeps_sign():
    assert measure.offset(held(-4e-3))["offset_mv"] == pytest.approx(-4.0 + 2.5, abs=0.1)
    assert measure.offset(held(4e-3))["offset_mv"] == pytest.approx(4.0 + 2.5, abs=0.1)


def test_idd_and_frequency():
    figures = measure.idd(held(0.0, current=150e-9, frequency=200e3))
    assert figures["idd_na"] == pytest.approx(150.0, rel=0.01)
    assert figures["f_lc_khz"] == pytest.approx(200.0, rel=0.01)


def test_startup_running_and_stopped():
    running = measure.startup(held(3e-3))
    assert running["start_ok"] == 1
    assert running["start_err_mv"] == pytest.approx(5.5, abs=0.1)
    stopped = held(3e-3)
    stopped["v(xdut.rail_b)"][stopped["time"] > 0.5e-3] = 0
    figures = measure.startup(stopped)
    assert figures["start_ok"] == 0
    assert figures["start_err_mv"] > 0


def test_startup_fails_when_output_is_off():
    assert measure.startup(held(40e-3))["start_ok"] == 0


def test_startup_never_started():
    data = held(0.0)
    data["v(xdut.rail_b)"][:] = VDD
    figures = measure.startup(data)
    assert figures["start_ok"] == 0


def psr_case(move):
    data = waves(1.6e-3)
    time = data["time"]
    data["v(vdd)"] = np.where(time < 0.8e-3, 0.45, 0.55)
    data["v(vdd)"][time < 10e-6] = time[time < 10e-6] / 10e-6 * 0.45
    data["v(src)"] = np.full_like(time, 0.25)
    data["v(out)"] = 0.25 + np.where(time < 0.8e-3, 0.0, move)
    return data


@pytest.mark.parametrize("move", [2e-3, -2e-3])
def test_psr_either_sign(move):
    figures = measure.psr(psr_case(move))
    assert figures["dvout_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["psrr_db"] == pytest.approx(20 * np.log10(0.1 / 2e-3), abs=0.2)


def test_psr_unsettled_fails():
    data = psr_case(1e-3)
    late = data["time"] > 0.8e-3
    data["v(out)"][late] += 5.0 * (data["time"][late] - 0.8e-3)
    with pytest.raises(measure.MeasureError):
        measure.psr(data)


def test_psr_needs_a_step():
    data = psr_case(1e-3)
    data["v(vdd)"][:] = 0.5
    with pytest.raises(measure.MeasureError):
        measure.psr(data)


def test_follow_needs_three_levels():
    data = held(0.0)
    with pytest.raises(measure.MeasureError):
        measure.follow(data)


def test_too_few_cycles_fail():
    data = held(0.0)
    data["v(xdut.rail_b)"][data["time"] < 0.95e-3] = 0
    with pytest.raises(measure.MeasureError):
        measure.offset(data)


def test_garbled_file_prints_nothing(tmp_path):
    (tmp_path / "offset.data").write_text(open(os.path.join(ROOT, "tests/cases/garbled.data")).read())
    result = run_cli("offset", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_missing_column_prints_nothing(tmp_path):
    data = held(0.0)
    del data["v(out)"]
    write(tmp_path / "offset.data", data)
    result = run_cli("offset", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_missing_file_prints_nothing(tmp_path):
    result = run_cli("idd", tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_cli_prints_figures(tmp_path):
    write(tmp_path / "idd.data", held(0.0))
    result = run_cli("idd", tmp_path)
    assert result.returncode == 0
    assert "idd_na = 100" in result.stdout


def test_cli_reads_a_named_data_file(tmp_path):
    write(tmp_path / "held.data", held(4e-3))
    offset = run_cli("offset", tmp_path, "held.data")
    supply = run_cli("idd", tmp_path, "held.data")
    assert offset.returncode == 0 and "offset_mv = 6.49" in offset.stdout
    assert supply.returncode == 0 and "idd_na = 100" in supply.stdout
    assert run_cli("offset", tmp_path).returncode == 1


@pytest.mark.parametrize("name", ["i(vdd)", "i(vin)"])
def test_missing_current_fails(name):
    data = held(0.0)
    del data[name]
    with pytest.raises(measure.MeasureError):
        measure.idd(data)


@pytest.mark.parametrize("into_pin", [3e-12, -3e-12])
def test_input_current_sign_and_size(into_pin):
    figures = measure.idd(held(0.0, into_pin=into_pin))
    assert figures["iin_pa"] == pytest.approx(1e12 * into_pin, abs=0.5)


def run_cli(bench, folder, *names):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/measure.py"), bench, *names],
                          capture_output=True, text=True, env=environment)


def test_unsettled_output_fails():
    data = held(0.0)
    data["v(out)"] = data["v(out)"] + 20.0 * data["time"]
    with pytest.raises(measure.MeasureError):
        measure.offset(data)


def test_print_figures_prints_nothing_when_one_is_not_finite(capsys):
    from waveform import print_figures
    assert print_figures("idd", {"idd_na": 172.0, "f_lc_khz": float("nan")}) == 1
    assert capsys.readouterr().out == ""
    assert print_figures("idd", {"idd_na": 172.0}) == 0
    assert capsys.readouterr().out == "idd_na = 172\n"


def window_data(errors, ripples, drift=None):
    """The levels bench's five inputs, 300 us each, output off by errors with ripple p-p."""
    data = waves(1500e-6, frequency=200e3)
    time = data["time"]
    index = np.minimum((time // 300e-6).astype(int), 4)
    offsets = 1e-3 * np.array(measure.WINDOW_LEVELS_MV, float)
    data["v(src)"] = VDD / 2 + offsets[index]
    wobble = np.sin(2 * np.pi * 100e3 * time) * np.array(ripples)[index] / 2
    data["v(out)"] = data["v(src)"] + np.array(errors)[index] + wobble
    if drift is not None:
        level, slope = drift
        inside = index == level
        data["v(out)"] = np.where(inside, data["v(out)"] + slope * (time - level * 300e-6), data["v(out)"])
    return data


@pytest.mark.parametrize("order", [1, -1])
def test_levels_known_errors_and_ripples(order):
    errors = [1e-3, -2e-3, 6e-3, 3e-3, -4e-3][::order]
    ripples = [1e-3, 2e-3, 9e-3, 0.5e-3, 3e-3][::order]
    figures = measure.window_levels(window_data(errors, ripples))
    names = ["mid", "p50", "p100", "m50", "m100"]
    for name, error, ripple in zip(names, errors, ripples):
        assert figures[f"err_{name}_mv"] == pytest.approx(1e3 * error, abs=0.05)
        assert figures[f"ripple_{name}_mv"] == pytest.approx(1e3 * ripple, rel=0.02)
    assert figures["err_mv"] == pytest.approx(6.0, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(9.0, rel=0.02)


def test_levels_unsettled_level_prints_no_worst_error():
    # the output creeps 20 mV/ms through the +100 mV level
    figures = measure.window_levels(window_data([0] * 5, [1e-3] * 5, drift=(2, 20.0)))
    assert "err_p100_mv" not in figures and "err_mv" not in figures
    assert figures["ripple_mv"] > 0


def test_levels_missing_level_fails():
    data = window_data([0] * 5, [1e-3] * 5)
    data["v(src)"] = np.where(data["time"] > 1200e-6, VDD / 2 - 0.05, data["v(src)"])
    with pytest.raises(measure.MeasureError):
        measure.window_levels(data)
