"""Figures of the look-up logic's run through the stock flow (flow/lut_flow.sh).

    python3 flow/lut_flow_report.py RUN_FOLDER

slack_ns: the worst of the setup and hold slacks at the slow and fast corners, each from its own
openroad run on the routed design (slack_slow.log, slack_fast.log). violations: the routing DRC
count of the detailed router's last iteration (5_2_route.log), which must agree with the
violations listed in its report (5_route_drc.rpt). routed_failures and routed_unknown_outputs:
the view's Icarus bench on the routed netlist (routed_sim.log), read as benches/lut_rtl.py reads
it. A missing file, a corner without both slacks, a slack that is not a finite number, an
unconstrained endpoint, a router log without its count or a short bench log fails.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import lut_rtl  # noqa: E402

CORNERS = ("slow", "fast")
DERATE = 0.05  # on-chip variation that sign-off expects on every cell and net, early and late
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) ([0-9.]+)$")
PLATFORM_RUN = os.path.join("sky130hd", "cm_lut", "base")
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as source:
            return source.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def corner_slacks(text, corner):
    """(setup, hold) in ns from one corner's openroad log."""
    if f"corner {corner}" not in text.splitlines():
        raise ReportError(f"the {corner} log is not of the {corner} corner")
    if re.search(r"unconstrained endpoint|unclocked|combinational loop", text, re.IGNORECASE):
        raise ReportError(f"the {corner} corner has unconstrained endpoints, an unclocked latch or a loop")
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if match:
            if match.group(1) in found:
                raise ReportError(f"{corner}: worst slack {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise ReportError(f"{corner}: slack {match.group(2)!r} is not a number") from None
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"{corner}: slack {match.group(2)} means no constrained path")
            found[match.group(1)] = value
    if set(found) != {"max", "min"}:
        raise ReportError(f"{corner}: the log lacks the worst setup or hold slack")
    return found["max"], found["min"]


def check_derate(sdc_text):
    """The routed design's SDC must derate every cell and net by 5 % or more, early and late."""
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if set(found) != {"early", "late"}:
        raise ReportError("the routed design's SDC lacks an early or a late derate on cells and nets")
    if found["early"] > 1 - DERATE + 1e-9 or found["late"] < 1 + DERATE - 1e-9:
        raise ReportError(f"derate early {found['early']} and late {found['late']} is under 5 %")


def route_violations(log_text, drc_text):
    """Routing DRC count: the router's last count, checked against its report's entries."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the router's log has no violation count")
    count = int(counts[-1])
    listed = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if listed != count:
        raise ReportError(f"the router counts {count} violations, its report lists {listed}")
    return count


def figures(run):
    check_derate(read(os.path.join(run, "results", PLATFORM_RUN, "6_final.sdc")))
    slacks = []
    for corner in CORNERS:
        setup, hold = corner_slacks(read(os.path.join(run, f"slack_{corner}.log")), corner)
        slacks += [setup, hold]
    log = read(os.path.join(run, "logs", PLATFORM_RUN, "5_2_route.log"))
    drc = read(os.path.join(run, "reports", PLATFORM_RUN, "5_route_drc.rpt"))
    try:
        routed = lut_rtl.parse(read(os.path.join(run, "routed_sim.log")))
    except lut_rtl.LogError as error:
        raise ReportError(f"routed netlist: {error}") from error
    return {"slack_ns": min(slacks), "violations": route_violations(log, drc),
            "routed_failures": routed["failures"], "routed_unknown_outputs": routed["unknown_outputs"]}


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"lut_flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {result['slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    print(f"routed_failures = {result['routed_failures']}")
    print(f"routed_unknown_outputs = {result['routed_unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
