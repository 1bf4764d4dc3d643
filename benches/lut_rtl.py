"""Command bench lut_rtl: the look-up logic's SystemVerilog view in Icarus.

Compiles rtl/cm_lut.sv with tb/cm_lut_tb.sv, runs it on tests/cases/lut_vectors.txt in
$SIGNOFF_DIR (else the current folder), keeps its log as lut_rtl.log, and prints the bench's
failures and unknown_outputs. Exits non-zero when the compile or the run fails, or when the log
lacks either count, has one twice, or has a line the bench does not write.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/cm_lut.sv", "tb/cm_lut_tb.sv"]
VECTORS = "tests/cases/lut_vectors.txt"

# every line the bench writes: its counts, its failure reports and Icarus's closing line
COUNT = re.compile(r"^(vectors|failures|unknown_outputs) = (\d+)$")
KNOWN = [re.compile(pattern) for pattern in (
    r"^changes = \d+ of \d+$",
    r"^FAIL .+",
    r"^UNKNOWN .+",
    r"^\S+: \$finish called at \d+ \(\w+\)$",
)]


class LogError(Exception):
    pass


def parse(text):
    """{'failures': N, 'unknown_outputs': N} from the bench's log, which must have run every vector."""
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = COUNT.match(line)
        if match:
            if match.group(1) in counts:
                raise LogError(f"{match.group(1)} printed twice")
            counts[match.group(1)] = int(match.group(2))
        elif not any(pattern.match(line) for pattern in KNOWN):
            raise LogError(f"unexpected line in the bench's log: {line!r}")
    for name in ("vectors", "failures", "unknown_outputs"):
        if name not in counts:
            raise LogError(f"the bench's log has no {name}")
    if counts["vectors"] == 0:
        raise LogError("the bench ran no vectors")
    return {"failures": counts["failures"], "unknown_outputs": counts["unknown_outputs"]}


def run(folder):
    """Compile and run the bench in folder; its log's text."""
    binary = os.path.join(folder, "cm_lut_tb.vvp")
    compile_ = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", binary]
                              + [os.path.join(ROOT, source) for source in SOURCES],
                              capture_output=True, text=True)
    if compile_.returncode != 0:
        raise LogError(f"iverilog failed:\n{compile_.stdout}{compile_.stderr}")
    bench = subprocess.run(["vvp", "-n", binary, f"+vectors={os.path.join(ROOT, VECTORS)}"],
                           capture_output=True, text=True, cwd=folder, timeout=120)
    with open(os.path.join(folder, "lut_rtl.log"), "w") as log:
        log.write(bench.stdout + bench.stderr)
    if bench.returncode != 0:
        raise LogError(f"vvp exited {bench.returncode}:\n{bench.stdout}{bench.stderr}")
    return bench.stdout


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        figures = parse(run(folder))
    except (OSError, subprocess.SubprocessError, LogError) as error:
        print(f"lut_rtl: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
