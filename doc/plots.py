"""Draw the datasheet plots from a whole sign-off run (`make test`), on the extracted core.

    python3 doc/plots.py [RUN]

RUN is the run's spec folder, build/signoff/digota/spec by default: each bench's waveform is
RUN/BENCH/CORNER/BENCH.data and each mismatch sample's figures RUN/BENCH/CORNER_sample_N/post.log.
Every plot is read from there; a missing or unreadable file stops the script.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from waveform import MeasureError, read_data  # noqa: E402

RUN = "build/signoff/digota/spec"

# (bench, corner, plot, title) of the waveform plots
WAVES = [
    ("step", "tt", "doc/step_tt.png", "10 mV steps at mid-supply and +-50 mV, tt, 27 C, 0.5 V"),
    ("step", "ss_cold", "doc/step_ss_cold.png", "10 mV steps at mid-supply and +-50 mV, ss, 0 C, 0.45 V"),
    ("step_phases", "ss_cold", "doc/step_phases_ss_cold.png",
     "10 mV steps at mid-supply + 50 mV at eight phases, ss, 0 C, 0.45 V"),
    ("slew", "ss_cold", "doc/slew_ss_cold.png", "200 mV steps, ss, 0 C, 0.45 V"),
]

# the mismatch histogram: bench, corner, figure, plot, title
HISTOGRAM = ("offset", "tt", "offset_mv", "doc/offset_tt.png", "follower offset, 40 mismatch samples, tt")


def draw_wave(run, bench, corner, path, title):
    data = read_data(os.path.join(run, bench, corner, f"{bench}.data"))
    figure, axes = plt.subplots(figsize=(6, 3))
    time = 1e3 * data["time"]
    axes.plot(time, data["v(src)"], label="input", linewidth=0.8)
    axes.plot(time, data["v(out)"], label="out", linewidth=0.6)
    # scale to the levels held after the supply ramp, not the ramp itself
    held = data["time"] > 0.02 * data["time"][-1]
    low, high = np.min(data["v(out)"][held]), np.max(data["v(out)"][held])
    margin = 0.1 * (high - low)
    axes.set_ylim(low - margin, high + margin)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.set_title(title + " (extracted)", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {path} from {bench} at {corner}")


def sample_figures(run, bench, corner, name):
    """The figure of every mismatch sample of a bench at one corner, from each sample's post.log."""
    logs = sorted(glob.glob(os.path.join(run, bench, f"{corner}_sample_*", "post.log")))
    if not logs:
        raise MeasureError(f"no mismatch samples of {bench} at {corner} in {run}")
    values = []
    for log in logs:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", open(log).read(), flags=re.M)
        if len(found) != 1:
            raise MeasureError(f"{log} prints {name} {len(found)} times")
        values.append(float(found[0]))
    return np.array(values)


def draw_histogram(run, bench, corner, name, path, title):
    values = sample_figures(run, bench, corner, name)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.hist(values, bins=12)
    axes.set_xlabel(name.replace("_mv", " (mV)"))
    axes.set_ylabel("samples")
    axes.set_title(f"{title}: sigma {np.std(values, ddof=1):.2f} mV (extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {path} from {len(values)} samples of {bench} at {corner}")


def main(argv):
    run = argv[1] if len(argv) > 1 else RUN
    try:
        for wave in WAVES:
            draw_wave(run, *wave)
        draw_histogram(run, *HISTOGRAM)
    except (OSError, MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
