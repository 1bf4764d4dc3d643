"""The model's measurements and parameter file on signals with known answers."""

import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import bench
import blocks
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


def threshold_table(slope=2e-7):
    """Current into the threshold node linear in its input, nil with the input at 0.2 V."""
    inputs, nodes = [0.0, 0.2, 0.4], [0.0, 0.5]
    current = [[slope * (0.2 - vin)] * len(nodes) for vin in inputs]
    return {"inputs": inputs, "nodes": nodes, "current": current, "trip": 0.3}


def test_threshold_current_is_bilinear():
    print("threshold stage current between table points")
    threshold = digota_model.Threshold(threshold_table())
    assert threshold.current(np.array([0.3]), np.array([0.25]))[0] == pytest.approx(-2e-8)
    assert threshold.current(np.array([0.1]), np.array([0.4]))[0] == pytest.approx(2e-8)


def test_threshold_table_without_a_trip_fails():
    table = threshold_table()
    del table["trip"]
    with pytest.raises(digota_model.ParameterError):
        digota_model.Threshold(table)


def law_parameters(rail_stage=0.0, stage_threshold=0.0):
    """Nodes of 100, 20 and 10 fF; rail_b's falling edge takes 2 fC from the rail and 1 fC from each output."""
    table = {"inputs": [0.2, 0.3], "rails": [0.0, 0.5], "outs": [0.0, 0.5],
             "rise_out": [0.0] * 8, "rise_rail": [0.0] * 8, "reset_out": [0.0] * 8, "reset_rail": [0.0] * 8,
             "tail_on": [0.0, 0.0], "tail_off": [0.0, 0.0]}
    return {"c_rail": 100e-15, "c_stage": 20e-15, "c_threshold": 10e-15, "table": table,
            "threshold": threshold_table(0.0),
            "couplings": {"rail_stage": rail_stage, "stage_stage": 0.0, "stage_threshold": stage_threshold},
            "edges": {"fall": {"rail": -2e-15, "stage": -1e-15}, "rise": {"rail": 2e-15, "stage": 1e-15}}}


def test_edge_moves_each_node_by_its_charge():
    print("rail_b's edge on uncoupled nodes: Q / C")
    law = digota_model.Law(law_parameters())
    after = law.edge("fall", np.zeros((5, 1)))[:, 0]
    assert after == pytest.approx([-0.02, -0.05, -0.05, 0.0, 0.0])
    assert law.edge("rise", np.zeros((5, 1)))[:, 0] == pytest.approx([0.02, 0.05, 0.05, 0.0, 0.0])


def test_coupling_carries_an_output_step_onto_the_threshold_node():
    print("an output step through a 5 fF coupling onto the 10 fF threshold node")
    # 5 fF of the threshold node's 10 fF go to its stage output, so it follows half the output's step
    law = digota_model.Law(law_parameters(stage_threshold=5e-15))
    after = law.edge("fall", np.zeros((5, 1)))[:, 0]
    assert after[digota_model.NODE_P] == pytest.approx(0.5 * after[digota_model.OUT_P])
    assert after[digota_model.OUT_P] < -0.05


def test_coupling_larger_than_its_node_fails():
    with pytest.raises(digota_model.ParameterError):
        digota_model.Law(law_parameters(stage_threshold=30e-15))


def test_derivative_is_current_over_capacitance():
    print("threshold node slope: I / C")
    parameters = law_parameters()
    parameters["threshold"] = threshold_table(1e-7)
    law = digota_model.Law(parameters)
    state = np.array([[0.4], [0.3], [0.1], [0.5], [0.5]])
    slope = law.derivatives("rise", np.array([0.25]), np.array([0.25]), state)[:, 0]
    # P output 0.1 V above 0.2 V: 10 nA out of its 10 fF node; M output 0.1 V below: 10 nA in
    assert slope[digota_model.NODE_P] == pytest.approx(-1e6)
    assert slope[digota_model.NODE_M] == pytest.approx(1e6)


def restore_parameters(widths, restored):
    return {"chain": {"restore": {"widths": widths, "restored": restored}}}


def test_restored_width_between_points():
    print("pulse at p and m from the threshold nodes' crossings")
    parameters = restore_parameters([-10e-9, 0.0, 10e-9], [-12e-9, -4e-9, 4e-9])
    assert digota_model.restored(parameters, 5e-9) == pytest.approx(0.0)
    assert digota_model.restored(parameters, -5e-9) == pytest.approx(-8e-9)


def test_restored_width_outside_the_bench_fails():
    with pytest.raises(digota_model.ParameterError):
        digota_model.restored(restore_parameters([-10e-9, 0.0, 10e-9], [-12e-9, -4e-9, 4e-9]), 20e-9)


def test_restored_widths_out_of_order_fail():
    with pytest.raises(digota_model.ParameterError):
        digota_model.restored(restore_parameters([0.0, -10e-9, 10e-9], [-4e-9, -12e-9, 4e-9]), 1e-9)


def test_crossings_of_a_falling_node():
    print("threshold nodes falling through their trip, interpolated")
    start = np.array([[0.4], [0.0], [0.0], [0.5], [0.5]])
    crossings = digota_model.Crossings(start, 0.3, falling=True)
    old, new = start.copy(), start.copy()
    new[digota_model.NODE_P], new[digota_model.NODE_M] = 0.2, 0.4
    assert np.isnan(crossings.update(np.array([1e-9]), new, old, 1e-9))[0]
    assert crossings.times[0, 0] == pytest.approx(1e-9 * 2 / 3)
    # a rising node does not count as falling
    assert np.isnan(digota_model.Crossings(new, 0.3, falling=False).times[0, 0])


WIRED = """* core
.subckt digota inp inm out vdd vss
C1 fp vsp 2.4f
C2 vsp fp 0.1f
C3 fp xrp_n1 1f
C4 rail_b vss 3f
C5 xlut_c inp 0.5f
.ends
"""


def test_coupling_counts_both_orders(tmp_path):
    print("wiring between two nets, written either way round")
    path = tmp_path / "core.spice"
    path.write_text(WIRED)
    assert blocks.coupling(str(path), "vsp", "fp") == pytest.approx(2.5e-15)
    assert blocks.coupling(str(path), "fp", "xrp_n1") == pytest.approx(1e-15)
    assert blocks.coupling(str(path), "vsp", "rail_b") == 0.0


def test_drawn_wiring_lands_on_the_blocks_nodes(tmp_path):
    print("the drawn core's wiring written onto the charge bench's nodes")
    path, include = tmp_path / "core.spice", tmp_path / "wiring.inc"
    path.write_text(WIRED)
    blocks.drawn_wiring(str(path), str(include), ("fp", "vsp", "rail_b"))
    lines = [line.split()[1:] for line in include.read_text().splitlines()[1:]]
    assert lines == [["fp", "vsp", "2.4f"], ["vsp", "fp", "0.1f"], ["fp", "xrp.n1", "1f"],
                     ["rail_b", "0", "3f"], ["xlut.c", "0", "0.5f"]]


def test_drawn_wiring_to_a_missing_net_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(WIRED)
    with pytest.raises(blocks.ParameterError):
        blocks.drawn_wiring(str(path), str(tmp_path / "wiring.inc"), ("fp", "vsp"))


def edge_current(charge, before=1e-9, after=50e-9, at=20e-9):
    """A holding source's current: a 1 ns square of the given charge at the edge, steady currents either side."""
    time = np.arange(0, 40e-9, 0.01e-9)
    current = np.where(time < at, before, after) + np.where((time >= at) & (time < at + 1e-9), charge / 1e-9, 0.0)
    return time, current


@pytest.mark.parametrize("charge", [2e-15, -2e-15, 4e-15])
def test_edge_charge_of_a_known_square(charge):
    print(f"edge charge of {charge:.1e} C on steady currents")
    time, current = edge_current(charge)
    assert blocks.edge_charge(time, current, 20e-9, 5e-9) == pytest.approx(charge, rel=0.01)


def test_edge_charge_without_points_before_the_edge_fails():
    time, current = edge_current(2e-15)
    keep = time > 19.5e-9
    with pytest.raises(blocks.ParameterError):
        blocks.edge_charge(time[keep], current[keep], 20e-9, 5e-9)


def test_restore_probe_brings_out_the_threshold_node(tmp_path):
    print("restore_inv's copy with its threshold node as a port")
    path = blocks.restore_probe({"dir": str(tmp_path)})
    text = open(path).read()
    assert ".subckt restore_probe in out vdd vss n1" in text
    assert "restore_inv" not in text.split(".subckt")[1].split("\n")[0]


def test_halved_grid_keeps_every_other_width_and_the_widest():
    parameters = {"chain": {"pulses": {name: {"widths": [1e-9 * k for k in range(1, 21)],
                                              "charges": [1e-15 * k for k in range(1, 21)]}
                                       for name in ("up", "down")}}}
    coarse = bench.halved_grid(parameters)
    for name in ("up", "down"):
        record = coarse["chain"]["pulses"][name]
        assert record["widths"] == pytest.approx([1e-9 * k for k in range(2, 21, 2)])
        assert record["charges"] == pytest.approx([1e-15 * k for k in range(2, 21, 2)])
    # the parameters themselves are left as they were
    assert len(parameters["chain"]["pulses"]["up"]["widths"]) == 20


def test_grid_too_short_to_halve_fails():
    parameters = {"chain": {"pulses": {"up": {"widths": [1e-9, 2e-9, 3e-9], "charges": [1e-15, 2e-15, 3e-15]}}}}
    with pytest.raises(digota_model.ParameterError):
        bench.halved_grid(parameters)
