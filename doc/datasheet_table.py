"""Write the datasheet's table of figures (min, typical, max over the corners) from a whole run.

    python3 doc/datasheet_table.py [VALUES]

VALUES is the run's spec/values.csv, build/signoff/digota/spec/values.csv by default. The table
goes between the markers in doc/datasheet.md; a row with no figure in the run is listed as such.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import RESULTS, holds, limits, read_values, source_of, write_between  # noqa: E402

DATASHEET = "doc/datasheet.md"
BEGIN, END = "<!-- figures begin -->", "<!-- figures end -->"


def number(value):
    return f"{value:.3g}"


def row_line(name, bound, unit, spec, found):
    """One table line: the figure's least, typical (tt) and largest value over its corners or samples."""
    about = spec.get("about", name).split(";")[0].replace("|", "\\|")
    if not found:
        return f"| {name} | {about} | | | | {unit} | {bound} | | no figure in the run |"
    values = [float(value) for _, value, _ in found]
    wheres = [where for where, _, _ in found]
    if "samples" in spec and "statistic" not in spec:
        typical = sum(values) / len(values)
        where = f"{wheres[0].split(' sample')[0]}, {len(values)} samples; typ = mean"
    else:
        at_tt = [value for where, value in zip(wheres, values) if where.split()[0].rstrip(",") == "tt"]
        typical = at_tt[0] if at_tt else None
        where = ", ".join(wheres)
    source = ", ".join(sorted({source_of(spec, netlist) for _, _, netlist in found}))
    status = "met" if all(holds(spec, value) for value in values) else "missed"
    typical = number(typical) if typical is not None else ""
    return (f"| {name} | {about} ({where}) | {number(min(values))} | {typical} | {number(max(values))} "
            f"| {unit} | {bound} | {source} | {status} |")


def table(values):
    lines = ["| row | condition | min | typ | max | unit | limit | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, (bound, unit, stretch, spec) in limits().items():
        lines.append(row_line(name, bound + (" (stretch)" if stretch else ""), unit, spec, values.get(name, [])))
    return "\n".join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else RESULTS
    values = read_values(path)
    if not values:
        print(f"datasheet_table: no figures in {path}", file=sys.stderr)
        return 1
    if not write_between(DATASHEET, BEGIN, END, table(values)):
        print(f"datasheet_table: {DATASHEET} has no {BEGIN} ... {END} block", file=sys.stderr)
        return 1
    print(f"datasheet_table: wrote {sum(len(found) for found in values.values())} figures from {path} into {DATASHEET}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
