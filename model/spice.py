"""Running the model's block decks in ngspice at the corner that signoff sets."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")

# lines of ngspice output that void a run
ERRORS = ("error", "could not find a valid modelname", "timestep too small", "singular matrix",
          "no such vector", "doanalyses: ")


class SimulationError(Exception):
    """A block deck did not run to its end."""


def corner():
    """The corner's header, netlist, folder and supply from signoff's environment."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ.get("SIGNOFF_CORNER", ""),
    }


def run(where, deck, cells, params=None, netlist=None, minutes=20, may_fail=(), decks=DECKS, folder=None, words=None):
    """Run DECKS/DECK.sp (model/decks by default) with the corner's header and the given schematic cells.

    netlist is one file or a list of files to include after the cells. Errors of the measures
    named in may_fail (a probe that grows until it finds its edges) are
    expected. words maps $NAME in the deck to its text; folder is where the deck runs, DECK under
    the corner's folder by default. The wrapper holds the title, the header, the cells and any
    .param lines ahead of the deck, so the deck's own .param defaults give way to them. Returns the folder the deck wrote into.
    """
    folder = folder or os.path.join(where["dir"], deck)
    os.makedirs(folder, exist_ok=True)
    lines = [f"* model block bench {deck}", f".include {where['header']}"]
    lines += [f".include {os.path.join(ROOT, 'cells', cell + '.spice')}" for cell in cells]
    for include in ([netlist] if isinstance(netlist, str) else netlist or []):
        lines.append(f".include {include}")
    with open(os.path.join(decks, deck + ".sp")) as handle:
        body = handle.read().splitlines()[1:]
    defaults = {}
    for name, value in (params or {}).items():
        defaults[name] = value
    kept = []
    for line in body:
        # drop the deck's own default for each parameter that the runner sets
        if line.startswith(".param") and defaults:
            kept_words = [word for word in line.split()[1:] if word.split("=")[0] not in defaults]
            line = ".param " + " ".join(kept_words) if kept_words else "*"
        for name, text in dict(words or {}, ROOT=ROOT).items():
            line = line.replace(f"${name}", text)
        kept.append(line)
    lines += [f".param {name}={value!r}" for name, value in defaults.items()]
    lines += kept + [".end"]
    path = os.path.join(folder, deck + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for stale in os.listdir(folder):
        if stale.endswith(".data"):
            os.remove(os.path.join(folder, stale))
    try:
        result = subprocess.run(["ngspice", "-b", deck + ".sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} min") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines() if any(word in line.lower() for word in ERRORS)
           and not any(f"measure  {name} " in line for name in may_fail)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}: {' | '.join(bad[:3])}")
    return folder
