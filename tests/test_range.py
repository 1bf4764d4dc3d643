"""Follower input-range measurement."""

import os
import subprocess
import sys

import numpy as np
import pytest

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 0.45
PERIOD = 10e-6
HOLD = 30 * PERIOD
SHARES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]


def sweep(errors, shares=SHARES, drift=None):
    """Start-up at mid-supply, then one held level per share with the output off by errors[i].

    A 2 mV triangle ripple is locked to rail_b, so it averages out over whole cycles. drift, as
    (index, volts per second), makes one level's output keep moving.
    """
    time = np.arange(0, (len(shares) + 1) * HOLD + 10e-6, PERIOD / 100)
    levels = np.concatenate(([VDD / 2], np.array(shares) * VDD))
    index = np.clip(((time - 10e-6) // HOLD).astype(int), 0, len(shares))
    source = levels[index]
    out = source + np.concatenate(([0.0], errors))[index]
    if drift:
        level, rate = drift
        moving = index == level + 1
        out[moving] += rate * (time[moving] - time[moving][0])
    phase = (time / PERIOD) % 1
    out = out + 2e-3 * (np.abs(2 * phase - 1) - 0.5)
    return {"time": time, "v(src)": source, "v(out)": out,
            "v(xdut.rail_b)": np.where(phase < 0.5, VDD, 0.0), "v(ref)": np.full_like(time, VDD / 2)}


def write(path, data):
    names = list(data)
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")


def test_errors_at_each_level_with_their_signs():
    errors = [0.030, 0.012, -0.004, 0.002, 0.001, -0.0005, -0.003, -0.008, -0.020]
    figures = measure.input_range(sweep(errors))
    for share, error in zip(SHARES, errors):
        assert figures[f"err_{round(100 * share)}_mv"] == pytest.approx(1e3 * error, abs=0.05)
    assert figures["err_mv"] == pytest.approx(30.0, abs=0.05)


@pytest.mark.parametrize("first, last", [(-0.030, 0.010), (0.010, -0.030), (0.010, 0.030), (0.030, 0.010)])
def test_worst_is_largest_magnitude_in_either_order(first, last):
    errors = [first] + [0.001] * 7 + [last]
    assert measure.input_range(sweep(errors))["err_mv"] == pytest.approx(30.0, abs=0.05)


def test_unsettled_level_prints_no_error_and_no_worst(capsys):
    figures = measure.input_range(sweep([0.0] * 9, drift=(8, 20.0)))
    assert "err_90_mv" not in figures and "err_mv" not in figures
    assert figures["err_80_mv"] == pytest.approx(0.0, abs=0.05)
    assert "0.9 vdd" in capsys.readouterr().err


def test_missing_level_fails():
    with pytest.raises(measure.MeasureError, match="input levels"):
        measure.input_range(sweep([0.0] * 8, shares=SHARES[:8]))


def test_levels_of_another_supply_fail():
    shifted = [share + 0.01 for share in SHARES]
    with pytest.raises(measure.MeasureError, match="input levels"):
        measure.input_range(sweep([0.0] * 9, shares=shifted))


def run_cli(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches/measure.py"), "range"],
                          capture_output=True, text=True, env=environment)


def test_cli_prints_each_level(tmp_path):
    write(tmp_path / "range.data", sweep([0.005] * 9))
    result = run_cli(tmp_path)
    assert result.returncode == 0
    assert "err_50_mv = 5" in result.stdout and "err_mv = 5" in result.stdout


def test_garbled_file_prints_nothing(tmp_path):
    with open(os.path.join(ROOT, "tests/cases/garbled.data")) as handle:
        (tmp_path / "range.data").write_text(handle.read())
    result = run_cli(tmp_path)
    assert result.returncode == 1 and result.stdout == ""


def test_missing_file_prints_nothing(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode == 1 and result.stdout == ""
