"""Write README's table of results from a finished sign-off run."""

import csv
import sys
import tomllib
from collections import OrderedDict

RESULTS = "build/signoff/digota/spec/values.csv"
LIMITS = ["signoff/digota.limits.toml", "signoff/digota.toml"]
README = "README.md"
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"
SOURCES = {"configured": "extracted"}
# benches whose figures come from something other than the transistor netlist they are given
BENCH_SOURCES = {"model": "model", "pulse_gain": "model against extracted", "lut_rtl": "digital view",
                 "lut_flow": "digital view, routed"}


def source_of(spec, netlist):
    """What a figure comes from: the model, the digital view, or the netlist the run names."""
    bench = spec.get("figure", "").split(".")[0]
    return BENCH_SOURCES.get(bench, SOURCES.get(netlist, netlist))


def limits():
    """Each row's bound, unit and whether it is a stretch row, in the order written."""
    rows = OrderedDict()
    for path in LIMITS:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bound = f"<= {spec['max']:g}" if "max" in spec else f">= {spec['min']:g}"
                rows[spec["name"]] = (bound, spec.get("unit", ""), spec.get("stretch", False), spec)
    return rows


def holds(spec, value):
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


def table(values):
    lines = ["| row | limit | figure | where | source | status |", "|---|---|---|---|---|---|"]
    for name, (bound, unit, stretch, spec) in limits().items():
        found = values.get(name, [])
        if not found:
            lines.append(f"| {name} | {bound} {unit} | none | | | no figure in the run's table, missed (see signoff/pending) |")
            continue
        if "samples" in spec and "statistic" not in spec:
            numbers = [float(value) for _, value, _ in found]
            outside = sum(not holds(spec, number) for number in numbers)
            figures = f"{min(numbers):.3g} to {max(numbers):.3g}, {outside} of {len(numbers)} outside"
            where = f"{found[0][0].split(' sample')[0]}, {len(numbers)} samples"
        else:
            figures = ", ".join(f"{float(value):.3g}" for _, value, _ in found)
            where = ", ".join(where for where, _, _ in found)
        # configured netlists are the drawn core's extraction
        sources = ", ".join(sorted({source_of(spec, source) for _, _, source in found}))
        met = all(holds(spec, float(value)) for _, value, _ in found)
        status = "met" if met else "missed (see signoff/pending)"
        if stretch:
            status += ", stretch"
        lines.append(f"| {name} | {bound} {unit} | {figures} | {where} | {sources} | {status} |")
    return "\n".join(lines)


def read_values(path):
    """Each row's (where, value, netlist) records from a run's values.csv."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], record["value"], record["netlist"]))
    return values


def write_between(path, begin, end, body):
    """Put body between the begin and end markers of a file; False if the file lacks them."""
    with open(path) as handle:
        text = handle.read()
    if begin not in text or end not in text:
        return False
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    with open(path, "w") as handle:
        handle.write(f"{head}{begin}\n{body}\n{end}{tail}")
    return True


def main():
    values = read_values(RESULTS)
    print(f"results_table: read {sum(len(found) for found in values.values())} figures from {RESULTS}")
    if not write_between(README, BEGIN, END, table(values)):
        print(f"results_table: {README} has no {BEGIN} ... {END} block", file=sys.stderr)
        return 1
    print(f"results_table: wrote the table into {README}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
