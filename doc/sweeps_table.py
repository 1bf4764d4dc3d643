"""Datasheet sweep tables of the DIGOTA."""

import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib
from collections import namedtuple

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/sweeps.toml"
LIMITS = "signoff/digota.limits.toml"
MAKEFILE = "Makefile"
RUNS = "build/sweeps"
OUTPUT = "doc/sweeps.md"

# input levels of the range bench, as benches/measure.py prints them
RANGE_SHARES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]

Row = namedtuple("Row", "condition figure limit met run")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a name printed more than once shows as a range, low..high, over mismatch samples with its sigma
VALUE = re.compile(rf"none|({NUMBER})|({NUMBER})\.\.({NUMBER})(?:\(sigma ({NUMBER})\))?")
ITEM = re.compile(r"([A-Za-z_]\w*)=(\S+(?: \S+\))?)")
HEAD = re.compile(r"^([A-Za-z_]\w*) ([A-Za-z_]\w*)( mismatch)?((?: [A-Za-z_]\w*=[^ :]+)*): (.*)$")
EXIT = re.compile(r"^sweeps: signoff exited (-?\d+)$", re.M)
FAILED = re.compile(r"^(.+? exited with -?\d+): (.*?)(?:; see \S+)?$")
NETLIST = re.compile(r"^Not a sign-off\. ([^;]+); runs in (\S+)$", re.M)
SAMPLE = re.compile(rf"^offset_mv = ({NUMBER})$")


class SweepError(Exception):
    """A sweep log that can't be read as a whole."""


Range = namedtuple("Range", "low high sigma")
Log = namedtuple("Log", "figures status netlist folder failures")


def parse_value(text):
    """A number, a Range, or None for a figure printed as none; anything else is garbled."""
    match = VALUE.fullmatch(text)
    if match is None:
        raise SweepError(f"garbled value {text!r}")
    if text == "none":
        return None
    if match.group(1) is not None:
        return float(match.group(1))
    sigma = match.group(4)
    return Range(float(match.group(2)), float(match.group(3)), None if sigma is None else float(sigma))


def parse_log(text):
    """Figures of each run in a sweep's log, keyed by (bench, corner, ((name, value), ...), mismatch).

    A run that signoff reports as failed (its post script or simulator exited non-zero) has no
    figures but the words of its failure, under the same key in failures.
    """
    exits = EXIT.findall(text)
    if len(exits) != 1:
        raise SweepError(f"{len(exits)} exit status lines in the log, 1 expected")
    netlists = NETLIST.findall(text)
    if len(netlists) != 1:
        raise SweepError(f"{len(netlists)} netlist lines in the log, 1 expected")
    said, folder = netlists[0]
    if said == "Configured netlists":
        netlist = "extracted"
    elif said.startswith("Schematic"):
        netlist = "schematic"
    else:
        raise SweepError(f"netlist not known from {said!r}")
    figures, failures = {}, {}
    for line in text.splitlines():
        if not line.strip() or NETLIST.match(line) or EXIT.match(line):
            continue
        head = HEAD.match(line)
        if head is None:
            raise SweepError(f"unread line: {line[:160]}")
        bench, corner, mismatch, at, items = head.groups()
        key = (bench, corner, tuple(tuple(pair.split("=", 1)) for pair in at.split()), bool(mismatch))
        if key in figures or key in failures:
            raise SweepError(f"second line for {bench} at {corner}{at}")
        failed = FAILED.match(items)
        if failed:
            failures[key] = f"{failed.group(1)}: {failed.group(2)}"
            continue
        found = {}
        for item in items.split(", "):
            match = ITEM.fullmatch(item.strip())
            if match is None:
                raise SweepError(f"garbled figure line: {line[:160]}")
            found[match.group(1)] = parse_value(match.group(2))
        figures[key] = found
    status = int(exits[0])
    if status != 0 and not failures:
        raise SweepError(f"signoff exited {status} and names no failed run")
    return Log(figures, status, netlist, folder, failures)


def read_log(name):
    """The parsed log of one sweep, or the SweepError that stands for it."""
    path = os.path.join(ROOT, RUNS, f"{name}.log")
    try:
        with open(path) as handle:
            return parse_log(handle.read())
    except OSError:
        return SweepError(f"no log {RUNS}/{name}.log: run make sweep-{name}")
    except SweepError as error:
        return SweepError(f"{RUNS}/{name}.log: {error}")


def make_list(name, text):
    """A comma list that the Makefile sets, as NAME = a,b,c."""
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise SystemExit(f"sweeps_table: {MAKEFILE} sets {name} {len(found)} times, once expected")
    return found[0].split(",")


def limit_rows(path):
    """The locked rows by name."""
    with open(path, "rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def corners(path):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def condition(corner, netlist, extra=""):
    words = f"{corner['process']}, {corner['temp']:g} C, {corner['vdd']:g} V ({corner['name']}), {netlist}"
    return f"{words}, {extra}" if extra else words


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def judged(met):
    return "met" if met else "not met"


def figure_of(log, key, name):
    """A single printed figure, or the words for why there is none."""
    if isinstance(log, SweepError):
        return None, f"not printed: {log}"
    if key in log.failures:
        return None, f"run failed: {log.failures[key]}"
    if key not in log.figures:
        return None, "not printed: no line for this run in the log"
    value = log.figures[key].get(name)
    if value is None:
        return None, f"not printed: no {name}"
    if isinstance(value, Range):
        return None, f"printed more than once: {name} = {value.low:g}..{value.high:g}"
    return value, None


def post_reason(folder, share):
    """What the range bench's post script said of a level it did not measure, if its run is at hand."""
    path = os.path.join(ROOT, folder, "post.log")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        for line in handle:
            if line.startswith(f"range: input {share:.1f} vdd: "):
                return line.split(": ", 2)[2].strip()
    return None


def range_rows(log, table_corners, range_corners, limits):
    row = limits["follows"]
    limit = f"abs(err) <= {row['max']:g} {row['unit']} ({row['name']})"
    netlist = getattr(log, "netlist", "netlist unknown")
    found = []
    for corner in range_corners:
        folder = f"{RUNS}/range/spec/range/{corner}"
        for share in RANGE_SHARES:
            vdd = table_corners[corner]["vdd"]
            where = condition(table_corners[corner], netlist, f"input {share:.1f} vdd ({1e3 * share * vdd:.0f} mV)")
            value, missing = figure_of(log, ("range", corner, (), False), f"err_{round(100 * share)}_mv")
            if value is None:
                reason = post_reason(folder, share) if not isinstance(log, SweepError) else None
                found.append(Row(where, f"no figure: {reason}" if reason else missing, limit, "not met", folder))
                continue
            found.append(Row(where, f"err {value:+.3g} mV", limit, judged(abs(value) <= row["max"]), folder))
    return found


def load_rows(log, table_corners, load_corners, loads, limits):
    row = limits["stability"]
    limit = f"overshoot <= {row['max']:g} {row['unit']} ({row['name']}, at 10 pF)"
    netlist = getattr(log, "netlist", "netlist unknown")
    found = []
    for bench in ("step", "step_phases"):
        for corner in load_corners:
            for load in loads:
                folder = f"{RUNS}/load/spec/{bench}/{corner}_cload_{load}"
                where = condition(table_corners[corner], netlist, f"{bench} bench, load {load}F")
                value, missing = figure_of(log, (bench, corner, (("cload", load),), False), "overshoot_pct")
                if value is None:
                    found.append(Row(where, missing, limit, "not met", folder))
                    continue
                found.append(Row(where, f"overshoot {number(value)} %", limit, judged(value <= row["max"]), folder))
    return found


def idd_rows(log, table_corners, idd_corners, limits):
    row = limits["supply_current"]
    netlist = getattr(log, "netlist", "netlist unknown")
    found = []
    for corner in idd_corners:
        folder = f"{RUNS}/idd/spec/idd/{corner}"
        where = condition(table_corners[corner], netlist)
        bound = corner in row["corners"]
        limit = (f"<= {row['max']:g} {row['unit']} ({row['name']})" if bound
                 else f"none here ({row['name']}: <= {row['max']:g} {row['unit']} at {', '.join(row['corners'])})")
        value, missing = figure_of(log, ("idd", corner, (), False), "idd_na")
        if value is None:
            found.append(Row(where, missing, limit, "not met", folder))
            continue
        cycle, _ = figure_of(log, ("idd", corner, (), False), "f_lc_khz")
        figure = f"idd {number(value)} nA" + (f", limit cycle {number(cycle)} kHz" if cycle is not None else "")
        met = judged(value <= row["max"]) if bound else "no limit"
        found.append(Row(where, figure, limit, met, folder))
    return found


def samples(folder, count):
    """offset_mv of every sample's post log; a missing, garbled or doubled figure fails."""
    values = []
    for index in range(1, count + 1):
        path = os.path.join(ROOT, f"{folder}_sample_{index}", "post.log")
        if not os.path.exists(path):
            raise SweepError(f"no {os.path.relpath(path, ROOT)}")
        with open(path) as handle:
            found = [SAMPLE.match(line.strip()) for line in handle if line.startswith("offset_mv")]
        if len(found) != 1 or found[0] is None:
            raise SweepError(f"sample {index}: {len(found)} offset_mv lines or a garbled one")
        values.append(float(found[0].group(1)))
    if os.path.exists(os.path.join(ROOT, f"{folder}_sample_{count + 1}")):
        raise SweepError(f"more than {count} samples in {os.path.dirname(folder)}")
    return values


def offset_rows(log, table_corners, offset_corners, count, limits):
    row = limits["offset_sigma"]
    limit = f"none here ({row['name']}: sigma <= {row['max']:g} {row['unit']} at {', '.join(row['corners'])})"
    netlist = getattr(log, "netlist", "netlist unknown")
    found = []
    for corner in offset_corners:
        folder = f"{RUNS}/offset/spec/offset/{corner}"
        where = condition(table_corners[corner], netlist, f"{count} mismatch samples")
        run = f"{folder}_sample_1..{count}"
        if isinstance(log, SweepError):
            found.append(Row(where, f"not printed: {log}", limit, "not met", run))
            continue
        if ("offset", corner, (), True) in log.failures:
            found.append(Row(where, f"run failed: {log.failures[('offset', corner, (), True)]}", limit, "not met", run))
            continue
        printed = log.figures.get(("offset", corner, (), True), {}).get("offset_mv")
        if not isinstance(printed, Range) or printed.sigma is None:
            found.append(Row(where, "not printed: no offset_mv over samples in the log", limit, "not met", run))
            continue
        try:
            values = samples(folder, count)
        except SweepError as error:
            found.append(Row(where, f"not printed: {error}", limit, "not met", run))
            continue
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        # the log prints five figures of the extremes and three of sigma
        agree = (math.isclose(min(values), printed.low, rel_tol=1e-3, abs_tol=1e-3)
                 and math.isclose(max(values), printed.high, rel_tol=1e-3, abs_tol=1e-3)
                 and math.isclose(sigma, printed.sigma, rel_tol=5e-3))
        if not agree:
            figure = (f"samples disagree with the log: sigma {sigma:.3g} against {printed.sigma:g}, "
                      f"{min(values):g}..{max(values):g} against {printed.low:g}..{printed.high:g}")
            found.append(Row(where, figure, limit, "not met", run))
            continue
        figure = f"mean {mean:+.3g} mV, sigma {sigma:.3g} mV ({min(values):+.3g} to {max(values):+.3g} mV)"
        found.append(Row(where, figure, limit, "no limit", run))
    return found


def table(rows):
    lines = ["| condition | figure | limit | met or not | run |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.condition} | {row.figure.replace('|', '/')} | {row.limit} | {row.met} | {row.run} |")
    return "\n".join(lines) + "\n"


def paragraph(words):
    return textwrap.fill(words, width=100, break_long_words=False, break_on_hyphens=False)


def revision():
    """The last commit of the simulated sources, and those that differ from it."""
    sources = ["cells", "benches", "layout"]
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *sources], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", *sources], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        return f"an unknown commit ({error})"
    changed = sorted(line[3:] for line in changed if line.strip())
    return f"commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def when(name):
    path = os.path.join(ROOT, RUNS, f"{name}.log")
    if not os.path.exists(path):
        return "never"
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


SECTIONS = [
    ("range", "Input range", "make sweep-range",
     "The follower's settled error, mean output over the last 10 whole limit cycles less the input, at nine "
     "input levels from 0.1 to 0.9 vdd after a start-up at mid-supply, each held for 150 of its own limit cycles, "
     "which a start-up at that level measures (range bench). "
     "A level whose output still moves by more than 0.5 mV between its last two sets of 10 cycles has no figure."),
    ("load", "Load range", "make sweep-load",
     "Worst overshoot of the 10 mV steps of the step bench (at mid-supply and mid-supply +-50 mV) and of the "
     "step_phases bench (eight steps at mid-supply + 50 mV, 0.3 of a limit cycle apart) against the load."),
    ("idd", "Supply current", "make sweep-idd",
     "Mean supply current over whole limit cycles with the follower settled at mid-supply, 10 pF (idd bench), "
     "at the locked corners, the skews at 0.45 V and at ff, 70 C, 0.45 V."),
    ("offset", "Offset over mismatch", "make sweep-offset",
     "Signed follower offset at mid-supply (offset bench) over mismatch samples with the tool's fixed seeds; "
     "mean and sample standard deviation from each sample's figure."),
]


def document(sections, sources):
    rows = [row for _, _, _, _, _, found in sections for row in found]
    met = sum(row.met == "met" for row in rows)
    bound = sum(row.met != "no limit" for row in rows)
    text = ["# Datasheet sweeps (generated by doc/sweeps_table.py: edit the script, not this file)", ""]
    text.append(paragraph(
        f"These sweeps run the benches of {CONFIG} with `signoff sim` into {RUNS}, one make target each, and "
        f"`python3 doc/sweeps_table.py` reads their logs ({RUNS}/NAME.log). The sources (cells, benches and the layout "
        f"script) stand as in {sources}; the runs are as old as each section says. Each section names its netlist as the log gives it (extracted: build/layout/digota.gds "
        f"from `make layout`). A limit is the specification's, as the locked row named beside it states it; "
        f"where that row holds at one corner only, the others are printed with no limit. {met} of {bound} "
        "rows with a limit are met. The sweeps gate nothing."))
    for name, title, command, words, stamp, found in sections:
        text += ["", f"## {title}", "", paragraph(f"{words} Run by `{command}`, {stamp}."), "", table(found).rstrip()]
    return "\n".join(text) + "\n"


def main(argv):
    with open(os.path.join(ROOT, MAKEFILE)) as handle:
        makefile = handle.read()
    table_corners = corners(os.path.join(ROOT, CONFIG))
    limits = limit_rows(os.path.join(ROOT, LIMITS))
    logs = {name: read_log(name) for name in ("range", "load", "idd", "offset")}
    for name, log in logs.items():
        print(f"sweeps_table: {name}: {log if isinstance(log, SweepError) else f'{len(log.figures)} runs with figures, {len(log.failures)} failed, exit {log.status}'}")
    found = {
        "range": range_rows(logs["range"], table_corners, make_list("RANGE_CORNERS", makefile), limits),
        "load": load_rows(logs["load"], table_corners, make_list("LOAD_CORNERS", makefile), make_list("LOADS", makefile), limits),
        "idd": idd_rows(logs["idd"], table_corners, make_list("IDD_CORNERS", makefile), limits),
        "offset": offset_rows(logs["offset"], table_corners, make_list("OFFSET_CORNERS", makefile),
                              int(make_list("OFFSET_SAMPLES", makefile)[0]), limits),
    }
    sections = [(name, title, command, words, when(name), found[name]) for name, title, command, words in SECTIONS]
    with open(os.path.join(ROOT, OUTPUT), "w") as handle:
        handle.write(document(sections, revision()))
    rows = [row for rows in found.values() for row in rows]
    unmet = [row for row in rows if row.met not in ("met", "no limit")]
    print(f"sweeps_table: wrote {OUTPUT}, {len(rows) - len(unmet)} of {len(rows)} rows met or without a limit")
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
