"""Corner-crossing table of the DIGOTA."""

import argparse
import concurrent.futures
import datetime
import glob
import json
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/crossings.toml"
RUNS = "build/crossings"
OUTPUT = "doc/corners.md"
LAYOUT = "build/layout/digota.gds"
LAYOUT_SOURCES = ["cells/*.spice", "layout/digota_layout.py"]

# one ngspice thread a run, at most this many runs at once
PARALLEL = 4

# crossing corners of benches/crossings.toml and the supply of each
CROSSINGS = [
    ("sf_cold", 0.45), ("sf_cold", 0.55), ("sf_hot", 0.45), ("sf_hot", 0.55),
    ("fs_cold", 0.45), ("fs_cold", 0.55), ("fs_hot", 0.45), ("fs_hot", 0.55),
    ("ff_hot_low", 0.45), ("ss_cold_high", 0.55),
]
LOCKED = ["tt", "ss_cold", "ff_hot"]
WIRING = ["ff_hot_cap_high", "ss_cold_cap_low"]

# each block's shortest bench, in the table's order
BLOCK_BENCHES = ["trip", "lut", "drv", "follow"]



def triangle():
    """The trip bench's triangle, tri in ms, and one twice as slow, as --at takes them."""
    with open(os.path.join(ROOT, "benches", "trip.sp")) as handle:
        found = re.search(r"^\.param .*\btri=([\d.]+)m\b", handle.read(), re.M)
    if found is None:
        raise SystemExit("corners_table: benches/trip.sp sets no tri=...m")
    return f"{found.group(1)}m", f"{2 * float(found.group(1)):g}m"


# the triangle of the trip bench, and one twice as slow at ss_cold
TRIANGLE, SLOWER = triangle()

# limits and expectations
FOLLOW_MAX_MV = 25
TRIP_WINDOW = (0.15, 0.6)
DRIVE_RATIO_MAX = 3
SLOWER_MAX_MV = 2
DRIVE_LEVELS = [("lo", "vdd/2 - 60 mV"), ("mid", "vdd/2"), ("hi", "vdd/2 + 60 mV")]

# longest first, so that four at a time end together
EXPECTED_ORDER = {"follow": 0, "lut": 1, "trip": 2, "drv": 3}

Run = namedtuple("Run", "bench corner at schematic")
Row = namedtuple("Row", "condition bench figure limit met run")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a name printed more than once with different values shows as a range, low..high
ITEM = re.compile(rf"([A-Za-z_]\w*)=(none|{NUMBER}|{NUMBER}\.\.{NUMBER})")
EXIT = re.compile(r"^corners_table: signoff exited (-?\d+) after ([\d.]+) s$", re.M)


class RunError(Exception):
    """A run that printed no readable figure line."""


def name(run):
    """The run's folder name under build/crossings."""
    parts = [run.bench, run.corner] + [f"{key}{value}" for key, value in run.at]
    if not run.schematic:
        parts.append("extracted")
    return "_".join(parts)


def command(run, out):
    """The signoff sim command line of a run."""
    line = ["signoff", "sim", "-j", "1", CONFIG, run.bench, "--corner", run.corner]
    for key, value in run.at:
        line += ["--at", f"{key}={value}"]
    if run.schematic:
        line.append("--schematic")
    return line + ["--out", out]


def plan():
    """Every run of the table."""
    runs = [Run(bench, corner, (("vdd", f"{vdd:g}"),), True) for corner, vdd in CROSSINGS for bench in BLOCK_BENCHES]
    runs += [Run("trip", corner, (), True) for corner in LOCKED]
    runs.append(Run("trip", "ss_cold", (("tri", SLOWER),), True))
    runs += [Run("follow", corner, (), False) for corner in WIRING]
    return runs


def figures(output, run):
    """Figures of the run's one line in signoff's output; a figure printed as none is left out."""
    head = re.compile(rf"^{re.escape(run.bench)} {re.escape(run.corner)}((?: [^ :]+=[^ :]+)*): (.*)$", re.M)
    exited = EXIT.search(output)
    if exited is None:
        raise RunError("no exit status in the log")
    lines = head.findall(output)
    last = [line for line in output.splitlines() if line.strip() and not line.startswith("corners_table:")]
    said = lines[0][1] if len(lines) == 1 else last[-1] if last else "nothing"
    if int(exited.group(1)) != 0:
        raise RunError(f"signoff exited {exited.group(1)}: {said[:160]}")
    if len(lines) != 1:
        raise RunError(f"{len(lines)} figure lines for {run.bench} at {run.corner}; signoff said: {said[:160]}")
    at, text = lines[0]
    if at.split() != [f"{key}={value}" for key, value in run.at]:
        raise RunError(f"figure line for {at.strip() or 'no --at'}, {run.at} asked")
    found = {}
    for item in text.split(", "):
        match = ITEM.fullmatch(item.strip())
        if not match:
            raise RunError(f"garbled figure line: {text[:160]}")
        value = match.group(2)
        if value != "none":
            found[match.group(1)] = tuple(map(float, value.split(".."))) if ".." in value else float(value)
    return found


def simulate(run):
    """Run one bench at one corner; its output and exit status go to build/crossings/NAME.log."""
    out = os.path.join(RUNS, name(run))
    start = time.monotonic()
    done = subprocess.run(command(run, out), cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout + f"corners_table: signoff exited {done.returncode} after {time.monotonic() - start:.1f} s\n"
    with open(os.path.join(ROOT, RUNS, f"{name(run)}.log"), "w") as handle:
        handle.write(log)
    return log


def read_log(run):
    path = os.path.join(ROOT, RUNS, f"{name(run)}.log")
    if not os.path.exists(path):
        return f"corners_table: no log {path}\n"
    with open(path) as handle:
        return handle.read()


def corners(config):
    """Each corner's process, supply, temperature and wiring, from the configuration."""
    with open(config, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def condition(corner, at, schematic, stale=None):
    """A corner as the table says it; the wiring only where it is simulated, on the extracted core."""
    vdd = dict(at).get("vdd", corner["vdd"])
    words = f"{corner['process']}, {corner['temp']:g} C, {float(vdd):g} V"
    if corner["name"] in LOCKED:
        words += f" (locked {corner['name']})"
    if not schematic:
        words += f", extracted core, cap and res {corner.get('cap', 'nominal')}"
        words += f" ({stale})" if stale else ""
    return words


def number(value):
    """Three figures, or whole units from 1000 up."""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def missing(result, keys):
    """Why the run's figures can't be judged, or None."""
    if isinstance(result, RunError):
        return f"not printed: {result}"
    absent = [key for key in keys if key not in result]
    if absent:
        return f"not printed: {', '.join(absent)}"
    twice = [f"{key} = {result[key][0]:g}..{result[key][1]:g}" for key in keys if isinstance(result[key], tuple)]
    return f"printed more than once: {', '.join(twice)}" if twice else None


def trip_rows(where, result, folder):
    limit = f"{TRIP_WINDOW[0]:g} vdd <= trip_rise <= {TRIP_WINDOW[1]:g} vdd"
    failed = missing(result, ["trip_rise_mv", "trip_rise_frac"])
    if failed:
        return [Row(where, "trip", failed, limit, "not met", folder)]
    fall = "not printed" if missing(result, ["trip_fall_mv"]) else f"{number(result['trip_fall_mv'])} mV"
    frac = result["trip_rise_frac"]
    figure = f"trip_rise {number(result['trip_rise_mv'])} mV ({frac:.3f} vdd), trip_fall {fall}"
    met = TRIP_WINDOW[0] <= frac <= TRIP_WINDOW[1]
    return [Row(where, "trip", figure, limit, "met" if met else "not met", folder)]


def lut_rows(where, result, folder):
    limit = "errors = 0"
    failed = missing(result, ["errors"])
    if failed:
        return [Row(where, "lut", failed, limit, "not met", folder)]
    return [Row(where, "lut", f"errors {result['errors']:g}", limit, "met" if result["errors"] == 0 else "not met", folder)]


def drv_rows(where, result, folder):
    limit = f"1/{DRIVE_RATIO_MAX:g} <= up/down <= {DRIVE_RATIO_MAX:g}"
    rows = []
    for level, words in DRIVE_LEVELS:
        up, down = f"idrv_up_{level}_na", f"idrv_down_{level}_na"
        failed = missing(result, [up, down])
        if failed:
            rows.append(Row(where, "drv", f"out at {words}: {failed}", limit, "not met", folder))
            continue
        ratio = result[up] / result[down]
        figure = f"out at {words}: up {number(result[up])} nA, down {number(result[down])} nA, up/down {ratio:.2f}"
        met = 1 / DRIVE_RATIO_MAX <= ratio <= DRIVE_RATIO_MAX
        rows.append(Row(where, "drv", figure, limit, "met" if met else "not met", folder))
    return rows


def follow_rows(where, result, folder):
    limit = f"err_mv <= {FOLLOW_MAX_MV:g} mV"
    failed = missing(result, ["err_mv"])
    if failed:
        return [Row(where, "follow", failed, limit, "not met", folder)]
    cycle = "" if missing(result, ["f_lc_khz"]) else f", limit cycle {number(result['f_lc_khz'])} kHz"
    figure = f"err_mv {number(result['err_mv'])} mV{cycle}"
    return [Row(where, "follow", figure, limit, "met" if result["err_mv"] <= FOLLOW_MAX_MV else "not met", folder)]


def slower_rows(where, base, slow, folders):
    """How far a triangle twice as slow moves the trips."""
    limit = f"each moves < {SLOWER_MAX_MV:g} mV"
    bench = f"trip, tri {SLOWER} against {TRIANGLE}"
    keys = ["trip_rise_mv", "trip_fall_mv"]
    failed = missing(base, keys) or missing(slow, keys)
    if failed:
        return [Row(where, bench, failed, limit, "not met", folders)]
    moves = [abs(slow[key] - base[key]) for key in keys]
    figure = f"trip_rise moves {moves[0]:.2f} mV, trip_fall {moves[1]:.2f} mV"
    met = all(move < SLOWER_MAX_MV for move in moves)
    return [Row(where, bench, figure, limit, "met" if met else "not met", folders)]


def kit_parts(folder):
    """Kit resistors and capacitors in an extracted run's netlist, which the cap and res keys act on."""
    path = os.path.join(ROOT, folder, "netlists", "digota.spice")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        return sum(1 for line in handle if re.search(r"sky130_fd_pr__(cap|res)_", line))


JUDGES = {"trip": trip_rows, "lut": lut_rows, "drv": drv_rows, "follow": follow_rows}


def rows(results, table_corners, stale=None):
    """The table's rows from each run's result (figures, or the RunError that stands for them)."""
    found = []
    for run, result in results.items():
        if run.bench == "trip" and dict(run.at).get("tri") == SLOWER:
            base = Run("trip", run.corner, (), True)
            where = condition(table_corners[run.corner], (), True)
            folders = f"{RUNS}/{name(base)}, {RUNS}/{name(run)}"
            found += slower_rows(where, results.get(base, RunError("no run at the locked triangle")), result, folders)
            continue
        where = condition(table_corners[run.corner], run.at, run.schematic, None if run.schematic else stale)
        judged = JUDGES[run.bench](where, result, f"{RUNS}/{name(run)}")
        if not run.schematic and kit_parts(f"{RUNS}/{name(run)}") == 0:
            note = "; no kit resistor or capacitor in the netlist, so cap and res leave its extracted wire capacitors as they are"
            judged = [row._replace(figure=row.figure + note) for row in judged]
        found += judged
    return found


def table(found):
    lines = ["| condition | bench | figure | limit or expectation | met or not | run |", "|---|---|---|---|---|---|"]
    for row in found:
        lines.append(f"| {row.condition} | {row.bench} | {row.figure.replace('|', '/')} | {row.limit} | {row.met} | {row.run} |")
    return "\n".join(lines) + "\n"


def layout_age():
    """None if the GDS is newer than all it is drawn from, else what it is older than, or that it is missing."""
    path = os.path.join(ROOT, LAYOUT)
    if not os.path.exists(path):
        return f"no {LAYOUT}: run make layout"
    newer = [os.path.relpath(source, ROOT) for pattern in LAYOUT_SOURCES
             for source in glob.glob(os.path.join(ROOT, pattern)) if os.path.getmtime(source) > os.path.getmtime(path)]
    return f"GDS older than {', '.join(sorted(newer))}" if newer else None


def revision():
    """The commit, and the sources that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "layout"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        return f"an unknown commit ({error})"
    changed = sorted(line[3:] for line in changed if line.strip())
    return f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def document(found, started, seconds, count, stale, sources):
    """doc/corners.md: what was run, when and how, then the table."""
    met = sum(row.met == "met" for row in found)
    drawn = stale or f"{LAYOUT} as drawn"
    words = (
        f"On {started:%Y-%m-%d at %H:%M} UTC, `python3 doc/corners_table.py` ran {count} simulations in "
        f"{seconds / 60:.1f} min, {PARALLEL} at a time with one ngspice thread each, each as "
        f"`signoff sim -j 1 {CONFIG} BENCH --corner C [--at vdd=V] [--schematic] --out {RUNS}/NAME` "
        f"with its log in {RUNS}/NAME.log, on the sources of {sources}. "
        "Each block's shortest bench, trip (restore_inv), lut (cm_lut and rail_driver), drv (out_driver) "
        "and follow (digota with fi_stage), ran from the schematics at sf and fs at 0 C and 70 C, each at "
        "0.45 V and 0.55 V, at ff, 70 C, 0.45 V and at ss, 0 C, 0.55 V; trip also at the three locked "
        "corners and, at ss, 0 C, 0.45 V, with a triangle twice as slow; follow also on the extracted core "
        f"({drawn}) at ff, 70 C and ss, 0 C with the wiring swapped against the devices. The circuit is "
        f"still being tuned: the table judges it as it stood then and gates nothing. {met} of {len(found)} "
        "rows are met."
    )
    paragraph = textwrap.fill(words, width=100, break_long_words=False, break_on_hyphens=False)
    return f"# Corner crossings (generated by doc/corners_table.py: edit the script, not this file)\n\n{paragraph}\n\n{table(found)}"


def main(argv):
    parser = argparse.ArgumentParser(description="Run the corner crossings and write doc/corners.md.")
    parser.add_argument("--from-logs", action="store_true", help=f"table the logs in {RUNS} of the last run, simulate nothing")
    args = parser.parse_args(argv)
    runs = plan()
    stamp = os.path.join(ROOT, RUNS, "when.json")
    os.makedirs(os.path.join(ROOT, RUNS), exist_ok=True)

    # run every bench, longest first, or read the last run's logs
    if args.from_logs:
        logs = {run: read_log(run) for run in runs}
        with open(stamp) as handle:
            when = json.load(handle)
    else:
        when = {"started": datetime.datetime.now(datetime.timezone.utc).isoformat(), "sources": revision(), "layout": layout_age()}
        start = time.monotonic()
        order = sorted(runs, key=lambda run: EXPECTED_ORDER[run.bench])
        with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            logs = dict(zip(order, pool.map(simulate, order)))
        when["seconds"] = round(time.monotonic() - start, 1)
        with open(stamp, "w") as handle:
            json.dump(when, handle)
        print(f"corners_table: {len(runs)} runs in {when['seconds']:.0f} s")

    # read each run's figures, or why it has none
    results = {}
    for run in runs:
        try:
            results[run] = figures(logs[run], run)
        except RunError as error:
            results[run] = error

    # judge them and write the table
    found = rows(results, corners(os.path.join(ROOT, CONFIG)), when["layout"])
    started = datetime.datetime.fromisoformat(when["started"])
    with open(os.path.join(ROOT, OUTPUT), "w") as handle:
        handle.write(document(found, started, when["seconds"], len(runs), when["layout"], when["sources"]))
    unmet = [row for row in found if row.met != "met"]
    print(f"corners_table: wrote {OUTPUT}, {len(found) - len(unmet)} of {len(found)} rows met")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
