"""The model's measurements and parameter file on signals with known answers."""

import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import bench
import digota_model
from waveform import MeasureError, thd_pct

FREQUENCY = 100.0
VDD = 0.5
MID = VDD / 2
PERIOD = 1e-6
HOLD = 100e-6


def tone(harmonic=0.0, order=3, periods=2, points=20000):
    time = np.linspace(0, periods / FREQUENCY, periods * points + 1)
    phase = 2 * math.pi * FREQUENCY * time
    return time, MID + 0.05 * np.sin(phase) + 0.05 * harmonic * np.sin(order * phase)


def test_thd_pure_tone():
    print("thd of a pure tone")
    assert thd_pct(*tone(), FREQUENCY, 0.5 / FREQUENCY) < 1e-6


@pytest.mark.parametrize("harmonic, expected", [(0.01, 1.0), (0.02, 2.0), (-0.01, 1.0)])
def test_thd_known_harmonic(harmonic, expected):
    print(f"thd of a tone with {harmonic:+.0%} third harmonic")
    assert thd_pct(*tone(harmonic), FREQUENCY, 0.5 / FREQUENCY) == pytest.approx(expected, rel=1e-3)


def test_thd_second_harmonic_counts():
    assert thd_pct(*tone(0.01, order=2), FREQUENCY, 0.5 / FREQUENCY) == pytest.approx(1.0, rel=1e-3)


def test_thd_short_wave_fails():
    print("thd of a wave shorter than its window")
    with pytest.raises(MeasureError):
        thd_pct(*tone(periods=1), FREQUENCY, 0.5 / FREQUENCY)


def first_order_step(tau, sign=1):
    """Follower data with a 10 mV up-step at HOLD, the output first order with time constant tau."""
    time = np.arange(0, 2 * HOLD, PERIOD / 50)
    source = np.where(time < HOLD, MID, MID + 0.01)
    settled = np.clip(time - HOLD, 0, None)
    out = MID + sign * 0.01 * (1 - np.exp(-settled / tau))
    rail = np.where((time % PERIOD) < PERIOD / 2, 0.0, VDD)
    return {"time": time, "v(src)": source, "v(out)": out, "v(xdut.rail_b)": rail, "v(ref)": np.full(len(time), MID)}


def test_bandwidth_first_order():
    print("bandwidth of a first-order step")
    tau = 5e-6
    assert bench.bandwidth(first_order_step(tau)) == pytest.approx(0.35 / (tau * math.log(9)) * 1e-3, rel=0.01)


def test_bandwidth_halves_with_twice_the_time_constant():
    assert bench.bandwidth(first_order_step(10e-6)) == pytest.approx(bench.bandwidth(first_order_step(5e-6)) / 2, rel=0.02)


def test_bandwidth_output_against_input_fails():
    print("bandwidth of an output that moves against its input")
    with pytest.raises(MeasureError):
        bench.bandwidth(first_order_step(5e-6, sign=-1))


def driver_parameters():
    outs = [0.0, MID, VDD]
    return {
        "vdd": VDD,
        "driver": {"outs": outs, "up": [40e-9] * 3, "down": [-60e-9] * 3,
                   "wait": [0.0] * 3, "done": [0.0] * 3, "reset": [0.0] * 3},
        "chain": {"zero_charge": 0.0, "pulses": {
            "up": {"widths": [1e-7, 1e-6], "charges": [4e-15, 40e-15], "current": 40e-9, "delay": 0.0},
            "down": {"widths": [1e-7, 1e-6], "charges": [0.0, 30e-15], "current": 60e-9, "delay": 0.5e-6}}},
    }


def test_pulse_charge_sign_and_scale():
    print("charge per pulse: sign, dead band and the long-pulse slope")
    driver = digota_model.Driver(driver_parameters())
    assert driver.pulse(1e-6, MID) == pytest.approx(40e-15)
    assert driver.pulse(2e-6, MID) == pytest.approx(80e-15)
    assert driver.pulse(-1e-6, MID) == pytest.approx(-30e-15)
    assert driver.pulse(-1e-7, MID) == 0.0


def test_missing_parameter_file_fails(tmp_path):
    print("a missing parameter file")
    with pytest.raises(digota_model.ParameterError):
        digota_model.load(str(tmp_path / "parameters.json"))


def test_garbled_parameter_file_fails(tmp_path):
    print("a garbled parameter file")
    path = tmp_path / "parameters.json"
    path.write_text('{"vdd": 0.45, "trip": ')
    with pytest.raises(digota_model.ParameterError):
        digota_model.load(str(path))


def test_parameter_file_without_a_key_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({key: 1 for key in digota_model.KEYS if key != "trip"}))
    with pytest.raises(digota_model.ParameterError):
        digota_model.load(str(path))


def test_stage_table_of_the_wrong_shape_fails():
    table = {"inputs": [0.2, 0.3], "rails": [0.0, 0.5], "outs": [0.0, 0.5],
             "rise_out": [0.0] * 7, "rise_rail": [0.0] * 8, "reset_out": [0.0] * 8, "reset_rail": [0.0] * 8,
             "tail_on": [1e-9, 0.0], "tail_off": [0.0, 0.0]}
    with pytest.raises(digota_model.ParameterError):
        digota_model.Stages(table)
