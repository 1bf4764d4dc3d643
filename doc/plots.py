"""Draw the datasheet plots from the last whole sign-off run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import read_data  # noqa: E402

RUN = "build/signoff/digota/spec"
PLOTS = [
    ("step", "ss_cold", "doc/step_ss_cold.png", "10 mV steps at ss, 0 C, 0.45 V (schematic)", None),
    ("step", "ss_cold", "doc/step_ss_cold_zoom.png",
     "10 mV down-step at mid-supply + 50 mV, ss, 0 C, 0.45 V (schematic)", (11.2, 11.7)),
    ("step", "tt", "doc/step_tt.png", "10 mV steps at tt, 27 C, 0.5 V (schematic)", None),
    ("slew", "ss_cold", "doc/slew_ss_cold.png", "200 mV steps at ss, 0 C, 0.45 V (schematic)", None),
]


def draw(bench, corner, path, title, window):
    data = read_data(os.path.join(RUN, bench, corner, f"{bench}.data"))
    time = 1e3 * data["time"]
    if window:
        inside = (time >= window[0]) & (time <= window[1])
        data = {name: wave[inside] for name, wave in data.items()}
        time = time[inside]
    figure, axes = plt.subplots(figsize=(6, 3))
    axes.plot(time, data["v(src)"], label="input", linewidth=0.8)
    axes.plot(time, data["v(out)"], label="out", linewidth=0.8)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("V")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {path} from {bench} at {corner}")


def main():
    for plot in PLOTS:
        draw(*plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
