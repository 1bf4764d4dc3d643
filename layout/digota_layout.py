# DIGOTA core layout
"""Draws the DIGOTA core from cells/*.spice with klayout.db shapes.

Every device's size and connectivity comes from the netlists: digota's instances are flattened,
each transistor becomes a multi-finger island in the nfet row or the pfet row (in one n-well),
and each terminal goes up on met1 to a met2 track of its net in the channel above its row, one
track a net; tracks that do not overlap share a level, left edge first. A net used in both rows
joins its two tracks with one met3 column. Taps run along the bottom of each row.

What it takes from the netlists, and refuses otherwise:
- the top is .subckt digota; its ports and every net of its instance lines get labels;
- devices are X lines of sky130_fd_pr__nfet_01v8_lvt or pfet_01v8_lvt with w and l (m
  multiplies w; nf is refused), pfet bodies on vdd and nfet bodies on vss; any other element,
  such as an ideal capacitor, stops the script;
- the input pair is every device whose name begins with xmp in xfp and in xfm, equal in size
  with a common source: it is drawn as one common-centroid island of two-finger units (ABBA...)
  with a dummy at each end tied to the common source;
- top instances X+"p" and X+"m" of one cell are the two sides, mirrored about the pair's axis,
  and their nets are mates on neighbouring track levels;
- other top instances with a drain or source on a signal port sit at the left (output) edge,
  the rest at the right.

    python layout/digota_layout.py build/layout/digota.gds
"""

import math
import os
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "digota"
PAIR_INSTS, PAIR_DEV = ("xfp", "xfm"), "xmp"
MODELS = {"sky130_fd_pr__nfet_01v8_lvt": "n", "sky130_fd_pr__pfet_01v8_lvt": "p"}

# GDS layers (sky130A.lyt, magic tech calma table)
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
          "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
          "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
          "met2_label": (69, 5)}

# geometry in nm, from the kit's rules
SD = 290        # source/drain strip: licon 170 + 2 x 60 (licon.5c, licon.11)
GY0 = 345       # first gate contact level above diff (licon.9 + psdm.5a: 235 to pdiff)
GP = 440        # pitch of gate contact levels (li.3, poly.2)
GCP = 440       # pitch of gate columns beside an island (m1.2)
GAP = 340       # space between island footprints (difftap.3, m1.2)
TP = 560        # met2 track pitch: 300 wide, 260 apart (m2.2, via2.4)
M3P = 800       # met3 column slot pitch: 400 wide (m3.1, m3.2)
WF_MAX = 4000   # widest finger: every present device but the pair in one finger


def value(text):
    """Reads a SPICE number, with an optional scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def parse_cells():
    """Reads every .subckt block of cells/*.spice."""
    subckts = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        lines = []
        # join continuations, drop comments
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].split(" $")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        cur = None
        for line in lines:
            tok = line.split()
            if tok[0].lower() == ".subckt":
                cur = subckts[tok[1]] = {"ports": [t for t in tok[2:] if "=" not in t], "elems": []}
            elif tok[0].lower() == ".ends":
                cur = None
            elif cur is not None:
                cur["elems"].append(tok)
    return subckts


def flatten(subckts, cell, pins, path, top_inst, out):
    """Lists the transistors under one instance, nets renamed x1/n -> x1_n."""
    sub = subckts[cell]
    local = dict(zip(sub["ports"], pins))
    for tok in sub["elems"]:
        name = tok[0].lower()
        if not name.startswith("x"):
            raise SystemExit(f"{cell}: {tok[0]}: only transistors and subcircuits can be drawn")
        args = [t for t in tok[1:] if "=" not in t]
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
        nets = [local.setdefault(n, f"{path}_{n}" if path else n) for n in args[:-1]]
        full = f"{path}_{name}" if path else name
        if args[-1] in subckts:
            flatten(subckts, args[-1], nets, full, top_inst or name, out)
        elif args[-1] in MODELS:
            if len(nets) != 4 or float(params.get("nf", 1)) != 1:
                raise SystemExit(f"{cell}: {name}: four terminals and no nf expected")
            w = value(params["w"]) * float(params.get("m", 1))
            out.append({"name": full, "leaf": name, "inst": top_inst or name,
                        "kind": MODELS[args[-1]], "d": nets[0], "g": nets[1], "s": nets[2],
                        "b": nets[3], "w": round(w * 1000), "l": round(value(params["l"]) * 1000)})
        else:
            raise SystemExit(f"{cell}: {name}: unknown model or cell {args[-1]}")
    return out


def fingers(w, step=1):
    """Splits a width into equal fingers of at most WF_MAX, a multiple of step, on a 10 nm grid."""
    nf = step * math.ceil(w / WF_MAX / step)
    return nf, round(w / nf / 10) * 10


def bin_of(model, w):
    """Gives the kit's width bin (nm) that holds w for one model, from its tt model file."""
    path = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.ref/sky130_fd_pr/spice" / f"{model}__tt.pm3.spice")
    pairs = re.findall(r"wmin = (\S+) wmax = (\S+)", path.read_text())
    return next(((a, b) for a, b in sorted({(round(float(a) * 1e9), round(float(b) * 1e9))
                                            for a, b in pairs}) if a <= w <= b), None)


def warn_bins(dev, wf):
    """Warns when the drawn fingers fall in another model bin than the schematic's width."""
    model = next(m for m, k in MODELS.items() if k == dev["kind"])
    w = dev.get("w_each", dev["w"])
    if bin_of(model, wf) != bin_of(model, w):
        print(f"warning: {dev['name']}: fingers of {wf / 1000:g} um use another model bin "
              f"than w = {w / 1000:g} um; the extracted netlist simulates the fingers")


def island(dev):
    """Makes one device's island: strip nets left to right and finger gate nets."""
    nf, wf = fingers(dev["w"])
    warn_bins(dev, wf)
    strips = [dev["s"] if j % 2 == 0 else dev["d"] for j in range(nf + 1)]
    return {"name": dev["name"], "kind": dev["kind"], "l": dev["l"], "wf": wf,
            "strips": strips, "gates": [dev["g"]] * nf, "dummy": [False] * nf}


def pair_island(a, b):
    """Interdigitates two devices in two-finger units ABBA..., a dummy at each end.

    Each dummy has gate, source and drain on the common source, so it carries no current.
    """
    if (a["w"], a["l"], a["s"]) != (b["w"], b["l"], b["s"]):
        raise SystemExit("the input pair needs equal sizes and a common source")
    nf, wf = fingers(a["w"], step=4)
    if wf < 420:
        raise SystemExit("the input pair is too narrow for two units of two fingers a side")
    warn_bins(a, wf)
    units = "".join("AB" if i % 2 == 0 else "BA" for i in range(nf // 2))
    src = a["s"]
    strips, gates = [src, src], [src]
    # add each unit: drain strip shared by its two fingers
    for u in units:
        dev = a if u == "A" else b
        strips += [dev["d"], src]
        gates += [dev["g"], dev["g"]]
    strips.append(src)
    gates.append(src)
    dummy = [True] + [False] * (len(gates) - 2) + [True]
    print(f"input pair: D {' '.join(units)} D, units of two fingers of {wf / 1000:g} um")
    return {"name": "pair", "kind": a["kind"], "l": a["l"], "wf": wf,
            "strips": strips, "gates": gates, "dummy": dummy}


def levels_of(isl):
    """Orders an island's gate nets, signal first and dummies last."""
    levels = []
    for g, _ in sorted(zip(isl["gates"], isl["dummy"]), key=lambda t: t[1]):
        levels += [g] if g not in levels else []
    return levels


def margins(isl):
    """Gives the widths of the gate columns left and right of an island's diffusion."""
    n = len(levels_of(isl))
    side = lambda k: 430 + (k - 1) * GCP if k else 0
    return side((n + 1) // 2), side(n // 2)


def width_of(isl):
    """Gives an island's footprint width."""
    ml, mr = margins(isl)
    return ml + mr + (len(isl["gates"]) + 1) * SD + len(isl["gates"]) * isl["l"]


class Drawer:
    """Holds the top cell and each row's columns for the channels."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.idx = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.cols = {"n": [], "p": []}   # (net, x, y from) per row

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.idx[layer]).insert(
            db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def sq(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def draw_island(self, isl, x0, y0, mirror):
        """Draws one island, its footprint's left edge at x0 and its diff top at y0."""
        L, wf, nf, levels = isl["l"], isl["wf"], len(isl["gates"]), levels_of(isl)
        ml = margins(isl)[0]
        dw = (nf + 1) * SD + nf * L
        width = width_of(isl)
        X = (lambda x: x0 + width - x) if mirror else (lambda x: x0 + x)
        box = lambda layer, x1, y1, x2, y2: self.box(layer, X(x1), y0 + y1, X(x2), y0 + y2)
        sq = lambda layer, x, y, size: self.sq(layer, X(x), y0 + y, size)

        # draw diffusion
        box("diff", ml, -wf, ml + dw, 0)
        # contact each source/drain strip: licons, li, mcons, start of a met1 column
        n_lic = max(1, (wf - 120 + 170) // 340)
        for j, net in enumerate(isl["strips"]):
            cx = ml + j * (SD + L) + SD // 2
            for k in range(n_lic):
                sq("licon", cx, -wf // 2 + (2 * k - n_lic + 1) * 170, 170)
            half = max(n_lic * 170 - 5, 200)
            box("li", cx - 85, -wf // 2 - half, cx + 85, -wf // 2 + half)
            n_mc = max(1, (2 * half + 190) // 360)
            for k in range(n_mc):
                sq("mcon", cx, -wf // 2 + (2 * k - n_mc + 1) * 180, 170)
            self.cols[isl["kind"]].append((net, X(cx), y0 - wf // 2 - (n_mc - 1) * 180 - 145))
        # draw gate fingers up to their level, with pads, fills and licons
        pad = max(L, 270)
        fx = [ml + (i + 1) * SD + i * L for i in range(nf)]
        for i, g in enumerate(isl["gates"]):
            gy = GY0 + levels.index(g) * GP
            box("poly", fx[i], -wf - 130, fx[i] + L, gy + 165)
            box("poly", fx[i] + L // 2 - pad // 2, gy - 165, fx[i] + L // 2 + pad // 2, gy + 165)
            sq("licon", fx[i] + L // 2, gy, 170)
            if i + 1 < nf and isl["gates"][i + 1] == g:
                box("poly", fx[i], gy - 165, fx[i + 1] + L, gy + 165)
        # strap each gate net on li to its column beside the island
        for k, g in enumerate(levels):
            gy = GY0 + k * GP
            col = ml - 300 - (k // 2) * GCP if k % 2 == 0 else ml + dw + 300 + (k // 2) * GCP
            xs = [fx[i] + L // 2 for i in range(nf) if isl["gates"][i] == g] + [col]
            box("li", min(xs) - 165, gy - 85, max(xs) + 165, gy + 85)
            sq("mcon", col, gy, 170)
            self.cols[isl["kind"]].append((g, X(col), y0 + gy - 145))

    def draw_row(self, left, pside, centre, mside, right, y0):
        """Places a row about x = 0: centre, P side to its left, M side mirrored to its right."""
        half = GAP // 2
        # centre the centre island's diffusion on the axis
        if centre:
            ml, mr = margins(centre)
            dw = width_of(centre) - ml - mr
            self.draw_island(centre, -(ml + dw // 2) // 5 * 5, y0, False)
            half += max(ml, mr) + dw // 2 + 5
        x = -half
        # place P side then left shared, right to left
        for isl in pside + left:
            x -= width_of(isl)
            self.draw_island(isl, x, y0, False)
            x -= GAP
        x_lo, x = x, half
        # place M side mirrored then right shared, left to right
        for isl, mirror in [(i, True) for i in mside] + [(i, False) for i in right]:
            self.draw_island(isl, x, y0, mirror)
            x += width_of(isl) + GAP
        return x_lo, x

    def draw_tap(self, kind, x_lo, x_hi, y):
        """Draws a tap strip with its li and met1 rail, bottom edge at y."""
        self.box("tap", x_lo, y, x_hi, y + 410)
        for k in range((x_hi - x_lo - 240 + 170) // 340):
            self.sq("licon", x_lo + 205 + k * 340, y + 205, 170)
        self.box("li", x_lo + 40, y + 120, x_hi - 40, y + 290)
        for k in range((x_hi - x_lo - 160 + 190) // 360):
            self.sq("mcon", x_lo + 165 + k * 360, y + 205, 170)
        self.box("met1", x_lo + 40, y + 40, x_hi - 40, y + 370)
        self.box("psdm" if kind == "n" else "nsdm", x_lo - 200, y - 200, x_hi + 200, y + 610)


def main(gds):
    subckts = parse_cells()
    if TOP not in subckts:
        raise SystemExit(f"cells/*.spice has no .subckt {TOP}")
    ports = subckts[TOP]["ports"]
    vdd, vss = "vdd", "vss"
    devs = flatten(subckts, TOP, ports, "", None, [])
    n_devs = len(devs)
    insts = {t[0].lower(): [a for a in t[1:] if "=" not in a][-1] for t in subckts[TOP]["elems"]}
    top_nets = list(dict.fromkeys(ports + [n for t in subckts[TOP]["elems"]
                                           for n in [a for a in t[1:] if "=" not in a][:-1]]))
    # check bulks: one n-well on vdd, the substrate on vss
    for d in devs:
        if d["b"] != (vdd if d["kind"] == "p" else vss):
            raise SystemExit(f"{d['name']}: bulk {d['b']}: pfets need vdd, nfets vss")

    # split top instances: mirrored sides, output edge, the rest
    pside = [i for i in insts if i.endswith("p") and insts.get(i[:-1] + "m") == insts[i]]
    mside = [i[:-1] + "m" for i in pside]
    shared = [i for i in insts if i not in pside + mside]
    outs = set(ports) - {vdd, vss}
    left = [i for i in shared if any(d["inst"] == i and {d["d"], d["s"]} & outs for d in devs)]
    right = [i for i in shared if i not in left]

    # pick the input pair: each side's devices named xmp..., in parallel, as one width
    sides = [[d for d in devs if d["inst"] == i and d["leaf"].startswith(PAIR_DEV)]
             for i in PAIR_INSTS]
    if not all(sides) or len({(d["kind"], d["l"], d["s"]) for s in sides for d in s}) != 1 \
            or any(len({(d["d"], d["g"]) for d in s}) != 1 for s in sides):
        raise SystemExit(f"no input pair {PAIR_DEV}... in {PAIR_INSTS}, or its devices differ")
    pair = [dict(s[0], w=sum(d["w"] for d in s), w_each=s[0]["w"]) for s in sides]
    devs = [d for d in devs if d not in sides[0] + sides[1]]

    # map each net to its mirrored mate
    mate = {}
    for ip, im in zip(pside, mside):
        for a, b in zip([d for d in devs if d["inst"] == ip], [d for d in devs if d["inst"] == im]):
            for t in "dgs":
                mate.setdefault(a[t], b[t])
                mate.setdefault(b[t], a[t])

    # plan rows: nfets with the substrate tap, pfets with the n-well tap
    rows = {}
    for kind, supply in (("n", vss), ("p", vdd)):
        mine = [d for d in devs if d["kind"] == kind]
        pick = lambda names: [island(d) for n in names for d in mine if d["inst"] == n]
        centre = pair_island(pair[0], pair[1]) if kind == pair[0]["kind"] else None
        every = pick(insts) + ([centre] if centre else [])
        rows[kind] = {"supply": supply, "wfm": max(i["wf"] for i in every),
                      "lev": max(len(levels_of(i)) for i in every),
                      "groups": (pick(left), pick(pside), centre, pick(mside), pick(right))}

    # find every column's x with a dry run; tap columns at the left end
    probe = Drawer()
    spans = [probe.draw_row(*row["groups"], 0) for row in rows.values()]
    x_lo, x_hi = min(s[0] for s in spans) - 600, max(s[1] for s in spans) + 300
    cols = {k: [(n, x) for n, x, _ in probe.cols[k]] + [(rows[k]["supply"], x_lo + 300)]
            for k in rows}
    both = sorted({n for n, _ in cols["n"]} & {n for n, _ in cols["p"]})

    # pick met3 slots for nets in both rows, mates mirrored about the axis
    slot, taken = {}, set()
    for n in both:
        if n in slot:
            continue
        m = mate.get(n) if mate.get(n) in both and mate.get(n) != n else None
        xs = [x for k in rows for q, x in cols[k] if q == n]
        want = round(sum(xs) / len(xs) / M3P)
        for k in sorted(range(want - 60, want + 61), key=lambda k: (abs(k - want), k)):
            need = {k, -k} if m else {k}
            if (m and k == 0) or need & taken or not x_lo + 600 < k * M3P < x_hi - 300:
                continue
            taken |= need
            slot[n] = k * M3P
            if m:
                slot[m] = -k * M3P
            break
        else:
            raise SystemExit(f"no met3 slot left for {n}")

    # pack each channel's tracks, one a net, left edge first
    for kind, row in rows.items():
        ext = {}
        for n, x in cols[kind] + [(n, slot[n]) for n in both]:
            ext.setdefault(n, []).append(x)
        row["ext"] = {n: (min(xs) - 300, max(xs) + 300) for n, xs in ext.items()}
        ends, row["level"] = [], {}
        for n in sorted(ext, key=lambda n: row["ext"][n]):
            if n in row["level"]:
                continue
            # keep a net and its mirrored mate on neighbouring levels, over both their spans
            group = [n] + [m for m in [mate.get(n)] if m in ext and m != n]
            a = min(row["ext"][m][0] for m in group)
            b = max(row["ext"][m][1] for m in group)
            lv = next(i for i in range(len(ends) + 1)
                      if all(i + j >= len(ends) or ends[i + j] + 300 <= a for j in range(len(group))))
            ends += [0] * max(0, lv + len(group) - len(ends))
            for j, m in enumerate(group):
                ends[lv + j], row["level"][m] = b, lv + j

    # stack bottom to top: tap, nfets, channel, tap, pfets, channel
    dr, y = Drawer(), 0
    for kind, row in rows.items():
        row["tap"], row["y"] = y + 300, y + 1210 + row["wfm"]
        row["ch"] = row["y"] + GY0 + (row["lev"] - 1) * GP + 385
        row["c"] = {n: row["ch"] + 150 + lv * TP for n, lv in row["level"].items()}
        y = row["ch"] + (max(row["level"].values()) + 1) * TP + 150
        dr.draw_row(*row["groups"], row["y"])
        dr.draw_tap(kind, x_lo, x_hi, row["tap"])
        dr.cols[kind].append((row["supply"], x_lo + 300, row["tap"] + 40))

    # draw met1 columns with their vias, tracks and via2s
    for kind, row in rows.items():
        for net, x, y0 in dr.cols[kind]:
            dr.box("met1", x - 130, y0, x + 130, row["c"][net] + 160)
            dr.sq("via", x, row["c"][net], 150)
        for net in both:
            dr.sq("via2", slot[net], row["c"][net], 200)
        for net, (a, b) in row["ext"].items():
            dr.box("met2", a, row["c"][net] - 150, b, row["c"][net] + 150)
    # join each net's two tracks on met3
    for net in both:
        dr.box("met3", slot[net] - 200, rows["n"]["c"][net] - 200,
               slot[net] + 200, rows["p"]["c"][net] + 200)

    # cover rows: implants, lvtn, npc, n-well
    for kind, row in rows.items():
        y, bot = row["y"], row["y"] - row["wfm"] - 300
        dr.box("nsdm" if kind == "n" else "psdm", x_lo, bot, x_hi, y + 200)
        dr.box("lvtn", x_lo + 400, bot, x_hi - 100, y + 200)
        dr.box("npc", x_lo + 400, y + GY0 - 185, x_hi - 100, y + GY0 + row["lev"] * GP - 255)
    p = rows["p"]
    dr.box("nwell", x_lo - 200, p["tap"] - 200, x_hi + 200, p["y"] + 200)

    # label digota's nets on their tracks
    for net in top_nets:
        kind = "n" if net in rows["n"]["c"] else "p"
        if net not in rows[kind]["c"]:
            raise SystemExit(f"{net}: no terminal to label")
        x = rows[kind]["ext"][net][0] + 150
        dr.top.shapes(dr.idx["met2_label"]).insert(db.Text(net, x, rows[kind]["c"][net]))

    # write the GDS and print the area
    pathlib.Path(gds).parent.mkdir(parents=True, exist_ok=True)
    dr.layout.write(gds)
    bb = dr.top.dbbox()
    print(f"{n_devs} devices, {len(set(n for r in rows.values() for n in r['c']))} nets")
    print(f"digota: {bb.width():.2f} x {bb.height():.2f} um, area_um2 = {bb.area():.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/digota.gds")
