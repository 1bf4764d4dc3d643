"""The model bench: block benches, the model's figures and the transistor step at one corner.

    python3 model/bench.py            (run by signoff as the command bench model)
"""

import copy
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import blocks
import digota_model
import edges
import spice
from waveform import MeasureError, print_figures, read_data, thd_pct

# the specification's THD case: 100 mVpp at 100 Hz around mid-supply
SINE_AMPLITUDE = 0.05
SINE_FREQUENCY = 100.0

# cycles held at each level of the model's step and slew stimuli, as in the transistor deck
HOLD_CYCLES = 60

# the step bench's 10 mV step, the slew bench's 200 mV step
SMALL_STEP = 0.01
LARGE_STEP = 0.2
EDGE = 1e-6


def ramp_source(levels, hold):
    """Held input levels, hold seconds each, joined by 1 us edges."""
    def source(time):
        index = min(int(time // hold), len(levels) - 1)
        if index == 0 or time - index * hold >= EDGE:
            return levels[index]
        share = (time - index * hold) / EDGE
        return levels[index - 1] + share * (levels[index] - levels[index - 1])
    return source


def bandwidth(data):
    """0.35 over the 10-90 % rise of the 10 mV up-step from mid-supply, settled levels as the step bench."""
    held, half = edges.held_levels(data, 20, 1e-3)
    rising = [move for move in edges.steps(held, 0.005, 0.02)
              if move["to"] > move["from"] and abs(move["from"] - half) < 1e-3]
    if len(rising) != 1:
        raise MeasureError(f"{len(rising)} up-steps of 10 mV from mid-supply found, 1 expected")
    low, high = edges.passing_times(data["time"], data["v(out)"], rising[0], 0.1, 0.9)
    return 0.35 / (high - low) * 1e-3


def model_figures(parameters):
    """Every figure of the model at the corner of its parameters, and the measures that failed.

    Each measure stands alone: one that fails (a follower that never settles) leaves its own
    figures out, so that signoff fails their rows, and the others are still printed.
    """
    vdd = parameters["vdd"]
    middle = vdd / 2
    quiet = digota_model.Follower(parameters)
    noise_rms, jitter = digota_model.noise(parameters, quiet)
    noisy = digota_model.Follower(parameters, jitter=jitter, phase_map=quiet.map)
    follower = quiet
    hold = HOLD_CYCLES * follower.period()
    figures = {"noise_uvrms": 1e6 * noise_rms, "jitter_ns": 1e9 * jitter}

    # 10 mV step at mid-supply, noiseless as the transistor deck is
    def step():
        data = follower.run(ramp_source([middle, middle + SMALL_STEP], hold), 2 * hold)
        return {"bw_khz": bandwidth(data)}

    # 200 mV steps centred on mid-supply
    def slew():
        low, high = middle - LARGE_STEP / 2, middle + LARGE_STEP / 2
        found = edges.slew(follower.run(ramp_source([low, high, low], hold), 3 * hold, out=low))
        return {name: found[name] for name in ("sr_rise_v_per_ms", "sr_fall_v_per_ms")}

    # sine from mid-supply after the hold, with the crossing jitter; THD over the last whole period
    def sine_thd(model):
        period = 1 / SINE_FREQUENCY

        def sine(time):
            return middle + (SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_FREQUENCY * (time - hold)) if time > hold else 0.0)

        wave = model.run(sine, hold + 1.25 * period)
        return thd_pct(wave["time"], wave["v(out)"], SINE_FREQUENCY, hold + 0.25 * period)

    def thd():
        return {"thd_pct": sine_thd(noisy)}

    # open-loop DC gain, Gm at balance and pulse width per mV
    def gain():
        found = digota_model.open_loop_gain(quiet)
        return {"gain_db": 20 * math.log10(found["gain"]), "gm_ns": 1e9 * found["gm"],
                "ns_per_mv": 1e6 * digota_model.pulse_per_volt(quiet), "f_lc_khz": 1e-3 / quiet.period()}

    # Gain and THD again with every other width of Q(dt), against the figures above: the
    # coarse follower starts from the same seed as the one that gave thd_pct, so both see the
    # same jitter draws.
    def grid():
        if "thd_pct" not in figures or "gain_db" not in figures:
            raise digota_model.ParameterError("no THD or gain with the whole grid to compare with")
        coarse = halved_grid(parameters)
        coarse_quiet = digota_model.Follower(coarse, phase_map=quiet.map)
        coarse_noisy = digota_model.Follower(coarse, jitter=jitter, phase_map=quiet.map)
        coarse_db = 20 * math.log10(digota_model.open_loop_gain(coarse_quiet)["gain"])
        return {"grid_gain_shift_pct": 100 * abs(10 ** ((coarse_db - figures["gain_db"]) / 20) - 1),
                "grid_thd_shift_pct": 100 * abs(sine_thd(coarse_noisy) / figures["thd_pct"] - 1)}

    failed = []
    for measure in (step, slew, thd, gain, grid):
        try:
            figures.update(measure())
        except (MeasureError, digota_model.ParameterError) as error:
            print(f"model: {measure.__name__}: {error}", file=sys.stderr)
            failed.append(measure.__name__)
    return figures, failed


def halved_grid(parameters):
    """The parameters with every other width of the measured Q(dt), up and down; the widest kept."""
    coarse = copy.deepcopy(parameters)
    for record in coarse["chain"]["pulses"].values():
        if len(record["widths"]) < 4:
            raise digota_model.ParameterError(f"Q(dt) of {len(record['widths'])} widths cannot be halved")
        for name in ("widths", "charges"):
            record[name] = record[name][::-1][::2][::-1]
    return coarse


def transistor_bandwidth(where):
    """The follower's 10 mV step on the drawn core's netlist at the same corner."""
    folder = spice.run(where, "step_tran", [], netlist=where["netlist"], minutes=30, may_fail=("edge_a", "edge_b"))
    return bandwidth(read_data(os.path.join(folder, "step_tran.data")))


def main():
    try:
        where = spice.corner()
        path = os.path.join(where["dir"], "parameters.json")
        print("model: block benches", file=sys.stderr)
        blocks.write(blocks.measure(where), path)
        print("model: switching law", file=sys.stderr)
        figures, failed = model_figures(digota_model.load(path))
        print("model: transistor step", file=sys.stderr)
        figures["bw_tran_khz"] = transistor_bandwidth(where)
    except (spice.SimulationError, blocks.ParameterError, digota_model.ParameterError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if "bw_khz" in figures:
        figures["bw_error_pct"] = 100 * abs(figures["bw_khz"] - figures["bw_tran_khz"]) / figures["bw_tran_khz"]
    status = print_figures("model", figures)
    if failed:
        print(f"model: no figures from {', '.join(failed)}", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
