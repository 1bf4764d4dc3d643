"""Supply current of the held follower, split by block.

    python3 benches/idd_split.py       (run by signoff as the command bench idd)

The drawn core's extracted netlist is flat. Every device with a source or drain on vdd is given to
a block by the net at its other end: the floating rail is the tail's, p and m the restore
stages', rail_b the look-up's, and a net that the layout names after an instance (xrp_n1) its
instance's block. The pull-up's current-setting device, the one on the stack's inner node, is the
share of the pulses. That terminal moves to vdd_BLOCK, a port fed from vdd through a 0 V ammeter
in the deck, so each share and the total come from one transient. Bodies stay on vdd; what they
draw is the remainder.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import spice
from measure import idd, settled
from waveform import MeasureError, column, mean_between, print_figures, read_data

SHARES = ("restore", "lut", "tail", "gates", "pulses")

# block of each instance that names nets after itself, and of the top nets at a device's far end
INSTANCES = {"xrp": "restore", "xrm": "restore", "xlut": "lut", "xout": "gates", "xrail": "tail"}
TOP_NETS = {"vsp": "tail", "p": "restore", "m": "restore", "rail_b": "lut"}

# the pull-up stack's inner node: its device to vdd carries the pulses
PULSE_NODE = "xout_pu"

MOSFETS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")


def share_of(far):
    """The block that owns a vdd device whose other source/drain terminal is far."""
    if far == PULSE_NODE:
        return "pulses"
    if far in TOP_NETS:
        return TOP_NETS[far]
    prefix = far.split("_")[0]
    if "_" in far and prefix in INSTANCES:
        return INSTANCES[prefix]
    raise MeasureError(f"no block owns a device from vdd to {far}")


def split_netlist(text):
    """The digota subcircuit with each block's vdd sources and drains on vdd_BLOCK ports.

    Returns the new text and the count of devices moved into each share.
    """
    lines, counts, inside, found = [], dict.fromkeys(SHARES, 0), False, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "digota"]:
            if found:
                raise MeasureError("the netlist holds digota twice")
            if "vdd" not in words[2:]:
                raise MeasureError("digota has no vdd port")
            inside = found = True
            line = " ".join(words + [f"vdd_{share}" for share in SHARES])
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xX" and "vdd" in words[1:4:2]:
            if len(words) < 6 or words[5] not in MOSFETS:
                raise MeasureError(f"not a flat netlist of kit devices: {line.strip()}")
            drain, source = words[1], words[3]
            if drain == source == "vdd":
                raise MeasureError(f"device with both ends on vdd: {line.strip()}")
            share = share_of(source if drain == "vdd" else drain)
            counts[share] += 1
            words[1 if drain == "vdd" else 3] = f"vdd_{share}"
            line = " ".join(words)
        elif inside and words and words[0][0] in "xX" and len(words) > 5 and words[5] not in MOSFETS:
            raise MeasureError(f"not a flat netlist of kit devices: {line.strip()}")
        lines.append(line)
    if not found:
        raise MeasureError("the netlist holds no subcircuit digota")
    empty = [share for share, count in counts.items() if count == 0]
    if empty:
        raise MeasureError(f"no device on vdd for {', '.join(empty)}")
    return "\n".join(lines) + "\n", counts


def shares(data):
    """Total and each block's supply current over the settled whole cycles, in nA."""
    figures = idd(data)
    levels = settled(data)
    time = column(data, "time")
    total = 0.0
    for share in SHARES:
        current = mean_between(time, column(data, f"i(vam_{share})"), levels["first"], levels["last"])
        figures[f"idd_{share}_na"] = 1e9 * current
        total += current
    figures["idd_other_na"] = figures["idd_na"] - 1e9 * total
    return figures


def main():
    try:
        where = spice.corner()
        with open(where["netlist"]) as handle:
            text, counts = split_netlist(handle.read())
        print("idd: devices on vdd by block: " + ", ".join(f"{share} {count}" for share, count in counts.items()),
              file=sys.stderr)
        folder = os.path.join(where["dir"], "idd")
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, "split.spice"), "w") as handle:
            handle.write(text)
        words = {
            "SHARE_NETS": " ".join(f"vdd_{share}" for share in SHARES),
            "AMMETERS": "\n".join(f"vam_{share} vdd vdd_{share} 0" for share in SHARES),
            "SHARE_CURRENTS": " ".join(f"i(vam_{share})" for share in SHARES),
        }
        spice.run(where, "idd", [], {}, minutes=30, may_fail=("edge_a", "edge_b"),
                  decks=os.path.join(ROOT, "benches", "decks"), folder=folder, words=words)
        figures = shares(read_data(os.path.join(folder, "idd.data")))
    except (spice.SimulationError, MeasureError, OSError) as error:
        print(f"idd: {error}", file=sys.stderr)
        return 1
    return print_figures("idd", figures)


if __name__ == "__main__":
    sys.exit(main())
