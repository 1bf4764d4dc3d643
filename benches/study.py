"""Open-loop pulse charge against input difference, and the gain per cycle G, at input levels.

    python3 benches/study.py [--levels MV,...] [--differences MV,...] [--cycles N]

Run by signoff as a command bench (cell digota). Each input level is its own ngspice run with out
held at the level; the inputs step through the differences around it. The table goes to
study.md in the bench's folder and to standard error; the figures are G up and down at each
level, from the charge per cycle at the smallest positive difference against that at zero.
"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spice
from pulses import charge, crossing_in, cycles, held_inputs, pulse_of, write_inputs
from waveform import MeasureError, column, print_figures, read_data

LEVELS_MV = (0.0, 50.0, -50.0, 100.0, -100.0)
DIFFERENCES_MV = (0.0, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0)
LOAD = 10e-12

# limit cycles of the balanced level held at each difference, dropped after its edge, least kept
HOLD_CYCLES = 10
SKIP_CYCLES = 2
LEAST_CYCLES = 2

# nodes of the floating rail whose mean is the tail's drain
RAILS = ("vsp",)


def level_name(level):
    """mid, p50, m50 ... for an input level in mV from mid-supply."""
    return "mid" if level == 0 else f"{'p' if level > 0 else 'm'}{abs(level):g}"


def segments(differences):
    """The held differences in mV: zero first, then each magnitude up and down, so each is an edge."""
    magnitudes = sorted({abs(value) for value in differences if value != 0})
    order = [0.0] + [sign * value for value in magnitudes for sign in (1, -1)]
    return order


def stimulus(path, vdd, level, differences):
    """PWL inputs around the level: each difference held hold seconds, 1 us edges."""
    write_inputs(path, vdd, [(level, difference) for difference in segments(differences)])


def rail(data, names):
    """Mean of the floating-rail columns."""
    return np.mean([column(data, f"v(xdut.{name})") for name in names], axis=0)


def segment_figures(data, half, cycle, rail_wave):
    """Charge, signed width, tail headroom and the restore's switching level in one cycle.

    The headroom is vdd - rail at the first restore crossing; V_sw is each stage output at the
    moment its own restore output crosses mid-supply, averaged over the two stages.
    """
    time = column(data, "time")
    width, direction, begin, _ = pulse_of(data, half, cycle)
    start, _, stop = cycle
    switching = []
    for stage, restore in (("fp", "p"), ("fm", "m")):
        at = crossing_in(time, column(data, f"v(xdut.{restore})"), half, start, stop, False, restore)
        switching.append(float(np.interp(at, time, column(data, f"v(xdut.{stage})"))))
    supply = float(np.interp(begin, time, column(data, "v(vdd)")))
    floating = float(np.interp(begin, time, rail_wave))
    return {
        "charge": charge(time, column(data, "i(vout)"), cycle),
        "width": direction * width,
        "headroom": supply - floating,
        "v_sw": float(np.mean(switching)),
        "rail_to_sw": floating - float(np.mean(switching)),
        "period": stop - start,
    }


def level_table(data, differences, skip=SKIP_CYCLES, least=LEAST_CYCLES, names=RAILS):
    """Mean figures per held difference at one level, keyed by the difference in mV.

    A difference whose cycles cannot be read gets the reason in place of its figures.
    """
    time = column(data, "time")
    half = float(np.median(column(data, "v(ref)")))
    all_cycles = cycles(time, column(data, "v(xdut.rail_b)"), half)
    rail_wave = rail(data, names)
    found = {}
    for start, stop, _, difference in held_inputs(time, column(data, "v(srcp)"), column(data, "v(srcm)"), half):
        key = round(difference, 2)
        inside = [cycle for cycle in all_cycles if cycle[0] >= start and cycle[2] <= stop][skip:]
        try:
            if len(inside) < least:
                raise MeasureError(f"{len(inside)} whole cycles after {skip} dropped, {least} needed")
            rows = [segment_figures(data, half, cycle, rail_wave) for cycle in inside]
            found[key] = {name: float(np.mean([row[name] for row in rows])) for name in rows[0]}
        except MeasureError as error:
            found[key] = {"reason": str(error)}
    wanted = {round(value, 2) for value in segments(differences)}
    if set(found) != wanted:
        raise MeasureError(f"held differences {sorted(found)} mV are not the stimulus's {sorted(wanted)}")
    return found


def gains(table, load=LOAD):
    """G up and down: charge per mV over the load, at the smallest positive difference against zero."""
    smallest = min(key for key in table if key > 0)
    needed = (0.0, smallest, -smallest)
    missing = [key for key in needed if "charge" not in table[key]]
    if missing:
        raise MeasureError(f"no charge at {missing} mV")
    zero = table[0.0]["charge"]
    return {
        "up": (table[smallest]["charge"] - zero) / (1e-3 * smallest * load),
        "down": (zero - table[-smallest]["charge"]) / (1e-3 * smallest * load),
    }


def markdown(tables):
    """The study's table: one row per level and difference."""
    lines = ["| level, mV | difference, mV | charge, fC | width, ns | vdd - vsp, mV | V_sw, mV | vsp - V_sw, mV | cycle, us |",
             "|---|---|---|---|---|---|---|---|"]
    for level, table in tables.items():
        for difference in sorted(table):
            row = table[difference]
            if "reason" in row:
                lines.append(f"| {level:+g} | {difference:+g} | no figure: {row['reason']} | | | | | |")
                continue
            lines.append(f"| {level:+g} | {difference:+g} | {1e15 * row['charge']:.4g} | {1e9 * row['width']:.4g} "
                         f"| {1e3 * row['headroom']:.1f} | {1e3 * row['v_sw']:.1f} | {1e3 * row['rail_to_sw']:.1f} "
                         f"| {1e6 * row['period']:.3g} |")
    return "\n".join(lines) + "\n"


def run_level(where, level, differences, hold):
    """One level's run: stimulus, deck and its table."""
    folder = os.path.join(where["dir"], f"study_{level_name(level)}")
    os.makedirs(folder, exist_ok=True)
    stimulus(os.path.join(folder, "stimulus.inc"), where["vdd"], level, differences)
    saved = " ".join(f"v(xdut.{name})" for name in RAILS)
    spice.run(where, "study", [], {"cycles": hold, "segments": len(segments(differences)), "level": 1e-3 * level},
              netlist=where["netlist"], minutes=60, may_fail=("edge_a", "edge_b"),
              decks=os.path.join(ROOT, "benches", "decks"), folder=folder, words={"STUDY_RAILS": saved})
    return level_table(read_data(os.path.join(folder, "study.data")), differences)


def numbers(text):
    return tuple(float(value) for value in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--levels", type=numbers, default=LEVELS_MV)
    parser.add_argument("--differences", type=numbers, default=DIFFERENCES_MV)
    parser.add_argument("--cycles", type=int, default=HOLD_CYCLES)
    options = parser.parse_args(argv)
    figures, tables = {}, {}
    try:
        where = spice.corner()
        for level in options.levels:
            print(f"study: level {level:+g} mV", file=sys.stderr)
            tables[level] = run_level(where, level, options.differences, options.cycles)
            try:
                found = gains(tables[level])
            except MeasureError as error:
                print(f"study: no G at {level:+g} mV: {error}", file=sys.stderr)
                continue
            figures.update({f"g_{way}_{level_name(level)}": value for way, value in found.items()})
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    table = markdown(tables)
    with open(os.path.join(where["dir"], "study.md"), "w") as handle:
        handle.write(table)
    print(table, file=sys.stderr)
    if not figures:
        print("study: no G at any level", file=sys.stderr)
        return 1
    return print_figures("study", figures)


if __name__ == "__main__":
    sys.exit(main())
