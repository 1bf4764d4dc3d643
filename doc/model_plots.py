"""Draw the model against the transistors: the 10 mV step and the THD spectra at ss, 0 C.

    python3 doc/model_plots.py [MODEL_RUN] [THD_RUN]

MODEL_RUN is the model bench's folder of a whole run at ss_cold (default
build/signoff/digota/spec/model/ss_cold): its parameters.json feeds the model, and its
step_tran/step_tran.data is the transistor step on the extracted core. THD_RUN is the folder of
`make thd`'s transistor run (default build/thd/spec/thd/ss_cold, file thd.data). A missing file
stops the script.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import digota_model  # noqa: E402
from waveform import MeasureError, read_data  # noqa: E402

MODEL_RUN = "build/signoff/digota/spec/model/ss_cold"
THD_RUN = "build/thd/spec/thd/ss_cold"


def spectrum(time, wave, frequency, periods=1):
    """Harmonic amplitudes (dB below the fundamental) over the last whole periods, on a uniform grid."""
    start = time[-1] - periods / frequency
    grid = np.linspace(start, time[-1], 4096, endpoint=False)
    values = np.interp(grid, time, wave)
    amplitudes = np.abs(np.fft.rfft(values - values.mean())) / len(grid)
    harmonics = amplitudes[periods:periods * 11:periods]
    return 20 * np.log10(np.maximum(harmonics / harmonics[0], 1e-9))


def finish(figure, axes, title, path):
    """Title, legend and a small PNG."""
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"model_plots: wrote {path}")


def draw_step(parameters, transistor, path):
    model = digota_model.Follower(parameters)
    middle = parameters["vdd"] / 2
    hold = bench.HOLD_CYCLES * model.period()
    stepped = model.run(bench.ramp_source([middle, middle + bench.SMALL_STEP], hold), 2 * hold)
    figure, axes = plt.subplots(figsize=(6, 3))
    for data, label in ((transistor, "transistors (extracted)"), (stepped, "model")):
        edge = data["time"][np.argmax(data["v(src)"] > middle + bench.SMALL_STEP / 2)]
        window = (data["time"] > edge - 0.2e-3) & (data["time"] < edge + 0.6e-3)
        axes.plot(1e3 * (data["time"][window] - edge), 1e3 * (data["v(out)"][window] - middle),
                  label=label, linewidth=0.8)
    axes.set_xlabel("time from the input edge (ms)")
    axes.set_ylabel("out - vdd/2 (mV)")
    finish(figure, axes, "10 mV step at mid-supply, ss, 0 C, 0.45 V: model against transistors", path)


def draw_thd(parameters, transistor, path):
    quiet = digota_model.Follower(parameters)
    _, jitter = digota_model.noise(parameters, quiet)
    noisy = digota_model.Follower(parameters, jitter=jitter, phase_map=quiet.map)
    middle = parameters["vdd"] / 2
    hold = bench.HOLD_CYCLES * quiet.period()
    period = 1 / bench.SINE_FREQUENCY

    def sine(time):
        return middle + (bench.SINE_AMPLITUDE * np.sin(2 * np.pi * bench.SINE_FREQUENCY * (time - hold))
                         if time > hold else 0.0)

    model_wave = noisy.run(sine, hold + 1.25 * period)
    figure, axes = plt.subplots(figsize=(6, 3))
    orders = np.arange(1, 11)
    for offset, (data, label) in zip((-0.2, 0.2), ((transistor, "transistors (extracted, make thd)"),
                                                    (model_wave, "model"))):
        axes.bar(orders[1:] + offset, spectrum(data["time"], data["v(out)"], bench.SINE_FREQUENCY)[1:] + 120,
                 width=0.4, bottom=-120, label=label)
    axes.set_xlabel("harmonic of 100 Hz")
    axes.set_ylabel("dB below the fundamental")
    finish(figure, axes, "100 mVpp, 100 Hz, 10 pF, ss, 0 C, 0.45 V: harmonics", path)


def main(argv):
    model_run = argv[1] if len(argv) > 1 else MODEL_RUN
    thd_run = argv[2] if len(argv) > 2 else THD_RUN
    try:
        parameters = digota_model.load(os.path.join(model_run, "parameters.json"))
        draw_step(parameters, read_data(os.path.join(model_run, "step_tran", "step_tran.data")),
                  "doc/model_step_ss_cold.png")
        draw_thd(parameters, read_data(os.path.join(thd_run, "thd.data")), "doc/thd_ss_cold.png")
    except (OSError, MeasureError, digota_model.ParameterError) as error:
        print(f"model_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
