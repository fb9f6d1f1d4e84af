"""Draws the core cells from their netlists into build/gds/CELL.gds.

    $PYTHON_EXE layout/draw.py [CELL ...]

Devices are drawn in rows. A row's S/D columns and gates on its rail (the tap net) strap to
the tap row on one side; all other terminals rise on met1 into the channel on the other side,
where each net is a met2 track. Tracks run right to one met1 spine per net; ports are
labelled on the spines. MIMs stand right of the spines, each plate joined to its spine on met2.
"""
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = ["trim_mirror", "cccii"]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "dnwell": (64, 18),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "met1.pin": (68, 16), "met1.label": (68, 5), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met4.pin": (71, 16), "met4.label": (71, 5),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
    "rpm": (86, 20),
}

# RULES (um)
SD = 0.29         # S/D column: licon 0.17 and 0.06 to the gate
GAP = 0.60        # diffusion break
CUT = 0.17        # licon, mcon
M1W = 0.26        # met1 strap and via pad
TRACK = 0.40      # met2 track pitch (0.26 wide)
STRIP = 0.52      # gate contact strip beyond the diffusion
D_TAP = 0.70      # diffusion to tap row
TAPH = 0.41       # tap row height
RING = 0.41       # guard ring column width
MARGIN = 0.30     # channel top and bottom
SPINE = 0.60      # spine pitch
GRID = 0.005
RES_PITCH = 1.00  # segments of a resistor bank: psdm 0.38 apart
RISER = 0.45      # met1 riser pitch beside a resistor bank
WIDE = 4          # tracks and spine columns of a net that carries signal current
QUIET_GAP = 3     # free tracks and spine columns each side of a net kept off its neighbours
SRC_CUTS = 2      # licon columns in a strapped source column (a loop source)
SRC_COL = (2 * SRC_CUTS - 1) * CUT + 0.12   # its width: 0.06 from the cuts to the gates
RING_GAP = 0.8    # substrate ring to the nearest well edge (p tap to n-well 0.13)
# tap edge to tap edge: nwells of two nets 1.27 apart; a deep n-well 4.5 from other n-well
GAPS = {("p", "p"): 1.7, ("p", "iso"): 6.05, ("iso", "p"): 6.05, ("iso", "n"): 2.1, ("n", "iso"): 2.1,
        ("iso", "iso"): 9.0}
WELL_GAP = {"p": 1.7, "iso": 1.5}   # side by side: nwells 1.27 apart; p-wells 0.84 of n-well between


def snap(v):
    return round(v / GRID) * GRID


# NETLIST
class Device:
    def __init__(self, name, model, nets, params, depth):
        self.name, self.nets, self.depth = name, nets, depth
        self.kind = ("pfet" if "pfet" in model else "nfet" if "nfet" in model
                     else "res" if "res_high_po" in model else "cap" if "cap_mim" in model else model)
        self.w, self.l = float(params["w"]), float(params["l"])


def read_netlist(path):
    lines, subckts, body = [], {}, None
    for raw in open(path):
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            body = subckts[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body[1].append(words)
    return subckts


def flatten(subckts, name, nets=None, prefix="", depth=1):
    ports, body = subckts[name]
    nets = nets or {p: p for p in ports}
    devices = []
    for words in body:
        params = dict(w.split("=", 1) for w in words if "=" in w)
        args = [w for w in words[1:] if "=" not in w]
        model, pins = args[-1], [nets.get(a, prefix + a) for a in args[:-1]]
        if model in subckts:
            inner = dict(zip(subckts[model][0], pins))
            devices += flatten(subckts, model, inner, prefix + words[0] + "/", depth + 1)
        else:
            devices.append(Device(prefix + words[0], model, pins, params, depth))
    return devices


# DRAWING
class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        self.cell.shapes(self.index[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, space, inset):
        """An array of square cuts centred in a box, inset from its edges."""
        x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
        pitch = size + space
        nx = max(1, int((x1 - x0 - 2 * inset - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - 2 * inset - size) / pitch + 1e-6) + 1)
        # the first cut on the grid, so that rounding never narrows a space
        cx0 = snap((x0 + x1) / 2 - (nx - 1) * pitch / 2)
        cy0 = snap((y0 + y1) / 2 - (ny - 1) * pitch / 2)
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(cx0 + i * pitch), snap(cy0 + j * pitch)
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - M1W / 2, y - 0.16, x + M1W / 2, y + 0.16)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def label(self, layer, x0, y0, x1, y1, text):
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.cell.shapes(self.index[layer + ".label"]).insert(
            db.DText(text, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))))

    def tap_strip(self, kind, x0, y0, x1, y1, metal=True):
        """A contacted tap; kind "n" (n-tap in n-well) or "p"."""
        self.box("tap", x0, y0, x1, y1)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        horizontal = x1 - x0 > y1 - y0
        if horizontal:
            self.cuts("licon", x0, y0, x1, y1, CUT, CUT, 0.12)
            self.box("li", x0, (y0 + y1) / 2 - 0.125, x1, (y0 + y1) / 2 + 0.125)
            if metal:
                self.cuts("mcon", x0, y0, x1, y1, CUT, 0.19, 0.12)
                self.box("met1", x0, (y0 + y1) / 2 - 0.25, x1, (y0 + y1) / 2 + 0.25)
        else:
            # a ring column between two tap rows: its li runs into theirs
            self.cuts("licon", x0, y0, x1, y1, CUT, CUT, 0.12)
            self.box("li", (x0 + x1) / 2 - 0.125, y0 - TAPH / 2, (x0 + x1) / 2 + 0.125, y1 + TAPH / 2)

    def resistor(self, x0, yc, w, l, face):
        """res_high_po along x from x0, body l, width w; returns the head centres."""
        head = 2.0 + 0.08
        x1 = x0 + 2 * head + l
        y0, y1 = (yc - w, yc) if face > 0 else (yc, yc + w)
        self.box("poly", x0, y0, x1, y1)
        self.box("polyres", x0 + head, y0, x1 - head, y1)
        self.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        self.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
        self.box("rpm", x0 - 0.2, y0 - 0.46, x1 + 0.2, y1 + 0.46)
        heads = []
        for hx0 in (x0, x1 - head):
            cx0 = hx0 + 0.08 if hx0 == x0 else hx0
            ym = (y0 + y1) / 2
            self.box("licon", cx0, ym - 0.095, cx0 + 2.0, ym + 0.095)
            self.box("li", cx0 - 0.08 if hx0 != x0 else hx0, y0, cx0 + 2.08 if hx0 == x0 else x1, y1)
            self.cuts("mcon", cx0, y0, cx0 + 2.0, y1, CUT, 0.19, 0.06)
            self.box("met1", cx0, ym - 0.13, cx0 + 2.0, ym + 0.13)
            heads.append(cx0 + 1.0)
        return heads

    def mim(self, x0, y0, w, l):
        """cap_mim_m3_1: top plate on met4 over capm, bottom plate met3 brought out on met4 at the right."""
        self.box("capm", x0, y0, x0 + w, y0 + l)
        self.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 1.9, y0 + l + 0.2)
        self.box("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
        self.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2, 0.0)
        self.box("met4", x0 + w + 1.1, y0, x0 + w + 1.7, y0 + l)
        self.cuts("via3", x0 + w + 1.1, y0, x0 + w + 1.7, y0 + l, 0.2, 0.2, 0.2)
        return (x0 + w / 2, y0 + l / 2), (x0 + w + 1.4, y0 + l / 2)


# ROWS
class Finger:
    def __init__(self, left, gate, right, w, l):
        self.left, self.gate, self.right, self.w, self.l = left, gate, right, w, l


class Bank:
    """res_high_po devices, each drawn as the series segments of its netlist (an even count, in
    chain order), stacked at RES_PITCH and joined by met1 at alternate ends. The netlist counts
    the heads: each extra segment adds about 1 um of body in res_high_po_0p35. Terminals other
    than the first rise beside the bank."""

    def __init__(self, chains):
        self.parts = []
        for segs in chains:
            assert len(segs) % 2 == 0, f"{segs[0].name}: write a resistor as an even count of segments"
            assert len({(d.w, d.l) for d in segs}) == 1, segs[0].name
            for a, b in zip(segs[:-1], segs[1:]):
                assert a.nets[1] == b.nets[0], (a.name, b.name)
            ends = Device(segs[0].name, "res_high_po", [segs[0].nets[0], segs[-1].nets[1]],
                          {"w": segs[0].w, "l": segs[0].l * len(segs)}, segs[0].depth)
            self.parts.append((ends, len(segs), segs[0].l))
        self.rw = self.parts[0][0].w
        count = sum(n for _, n, _ in self.parts)
        self.w = (count - 1) * RES_PITCH + self.rw
        self.risers = 2 * len(self.parts) - 1
        self.length = self.risers * RISER + 0.2 + 2 * 2.08 + max(seg for _, _, seg in self.parts)

    def terminals(self, x):
        """(x, net) of each terminal's vertical; x is where the bank's footprint starts."""
        x0 = x + self.risers * RISER + 0.2
        nets = [n for dev, _, _ in self.parts for n in dev.nets[:2]]
        return [(x0 + 1.08, nets[0])] + [(x0 - (i + 1) * RISER, net) for i, net in enumerate(nets[1:])]

    def draw(self, d, x, yc, face, track_y):
        x0 = x + self.risers * RISER + 0.2
        ups = self.terminals(x)
        k, ends = 0, []
        for dev, n, seg in self.parts:
            heads = []
            for i in range(n):
                yk = yc - face * k * RES_PITCH
                heads.append((d.resistor(x0, yk, self.rw, seg, face), yk - face * self.rw / 2))
                k += 1
            for i in range(n - 1):
                hx = heads[i][0][1 if i % 2 == 0 else 0]
                d.box("met1", hx - 0.25, heads[i][1] - 0.13, hx + 0.25, heads[i + 1][1] + 0.13)
            ends += [heads[0], heads[-1]]
        for i, ((ux, net), (hxs, ym)) in enumerate(zip(ups, ends)):
            if i:
                d.box("met1", ux - M1W / 2, ym - 0.13, hxs[0], ym + 0.13)
            d.box("met1", ux - M1W / 2, ym, ux + M1W / 2, track_y[net] - face * 0.16)
            d.via1(ux, track_y[net])


class Row:
    """Fingers (or resistors) in a row; face +1 puts the channel above the row. With `strap`, the
    columns on the rail also rise to the rail's track, so that a source that carries signal
    current reaches its net on metal and not through the tap rows' li."""

    def __init__(self, kind, rail, fingers=(), resistors=(), x0=0.0, strap=False):
        self.kind, self.rail, self.fingers, self.resistors = kind, rail, list(fingers), list(resistors)
        self.x0, self.strap = x0, strap
        self.plan()

    def plan(self):
        """x of every column and gate, diffusions broken where neighbours share no net; then resistors."""
        self.segments, self.up, self.heads, x = [], [], [], self.x0
        self.height = max([f.w for f in self.fingers] + [r.w for r in self.resistors])
        chain = []
        for f in self.fingers:
            if chain and chain[-1].w == f.w:
                last = chain[-1].right
                if f.left != last and f.right == last:
                    f.left, f.right = f.right, f.left
                if f.left == last:
                    chain.append(f)
                    continue
            if chain:
                self.segments.append(chain)
            chain = [f]
        if chain:
            self.segments.append(chain)
        chains, self.segments = self.segments, []
        for seg in chains:
            # a column clears the met1 pads of the gates beside it
            widths = [max(SD, 0.80 - min(f.l for f in seg[max(0, i - 1):i + 1])) for i in range(len(seg) + 1)]
            if self.strap:
                # a strapped source column takes two columns of contacts: its licons dominate
                # the source's resistance (185 Ohm a cut on n diffusion, 585 on p)
                nets = [seg[0].left] + [f.right for f in seg]
                widths = [max(wd, SRC_COL) if n == self.rail else wd for wd, n in zip(widths, nets)]
            x0, cols, gates = x, [(x + widths[0] / 2, seg[0].left, seg[0].w, widths[0])], []
            x += widths[0]
            for i, f in enumerate(seg):
                gates.append((x + f.l / 2, f.gate, f.w, f.l))
                x += f.l
                cols.append((x + widths[i + 1] / 2, f.right, f.w, widths[i + 1]))
                x += widths[i + 1]
            self.segments.append(((x0, x), cols, gates))
            self.up += [(c[0], c[1]) for c in cols if c[1] != self.rail or self.strap]
            self.up += [(g[0], g[1]) for g in gates if g[1] != self.rail]
            x += GAP
        x += 2.0 - GAP if self.fingers and self.resistors else -GAP if self.fingers else 0.0
        for r in self.resistors:
            head = 2.08
            self.heads.append((x, r))
            if isinstance(r, Bank):
                self.up += r.terminals(x)
                x += r.length + 2.0
                continue
            self.up += [(x + 1.08, r.nets[0]), (x + head + r.l + 1.0, r.nets[1])]
            x += 2 * head + r.l + 2.0
        self.x1 = x - (2.0 if self.resistors else 0.0)

    def draw(self, d, yc, face, y_tap, track_y):
        """yc: the channel-side edge of the diffusion; y_tap: centre of the tap row behind it."""
        def y(t):
            return yc + face * t

        for (x, r) in self.heads:
            if isinstance(r, Bank):
                r.draw(d, x, y(0), face, track_y)
                continue
            d.resistor(x, y(0), r.w, r.l, face)
            for hx, net in ((x + 1.08, r.nets[0]), (x + 2.08 + r.l + 1.0, r.nets[1])):
                d.box("met1", hx - M1W / 2, y(-r.w / 2), hx + M1W / 2, track_y[net] - face * 0.16)
                d.via1(hx, track_y[net])
        if not self.segments:
            return
        implant = "psdm" if self.kind == "p" else "nsdm"
        mos_x1 = self.segments[-1][0][1]
        mos_h = max(f.w for f in self.fingers)
        d.box(implant, self.x0 - 0.125, y(-mos_h - 0.125), mos_x1 + 0.125, y(0.125))
        d.box("lvtn", self.x0 - 0.18, y(-mos_h - 0.18), mos_x1 + 0.18, y(0.18))
        for (sx0, sx1), cols, gates in self.segments:
            w = cols[0][2]
            d.box("diff", sx0, y(-w), sx1, y(0))
            for x, net, w, cw in cols:
                # one column of licons, SRC_CUTS in a strapped source column
                k = SRC_CUTS if self.strap and net == self.rail else 1
                lw = (2 * k - 1) * CUT
                cx = cw / 2 if k > 1 else CUT / 2
                d.cuts("licon", x - cx, y(-w), x + cx, y(0), CUT, CUT, 0.06)
                n = max(1, int((w - 0.12 - CUT) / 0.34 + 1e-6) + 1)
                half = ((n - 1) * 0.34 + CUT) / 2 + 0.085
                d.box("li", x - lw / 2, y(-w / 2 - half), x + lw / 2, y(-w / 2 + half))
                d.cuts("mcon", x - CUT / 2, y(-w / 2 - half), x + CUT / 2, y(-w / 2 + half), CUT, 0.19, 0.0)
                if net == self.rail and self.strap:
                    d.box("met1", x - M1W / 2, y_tap, x + M1W / 2, track_y[net] - face * 0.16)
                    d.via1(x, track_y[net])
                elif net == self.rail:
                    d.box("met1", x - M1W / 2, y(max(0.0, -w / 2 + half + 0.06)), x + M1W / 2, y_tap)
                else:
                    d.box("met1", x - M1W / 2, y(-w / 2 - half - 0.06), x + M1W / 2, track_y[net] - face * 0.16)
                    d.via1(x, track_y[net])
            for i, (x, net, w, l) in enumerate(gates):
                # npc reaches halfway to the next gate so that neighbours merge
                left = x - l / 2 - (0.1 if i == 0 else (x - gates[i - 1][0] - gates[i - 1][3] / 2 - l / 2) / 2)
                right = x + l / 2 + (0.1 if i == len(gates) - 1 else (gates[i + 1][0] - x - gates[i + 1][3] / 2 - l / 2) / 2)
                near = net != self.rail
                t0, t1 = (-w - 0.15, STRIP - 0.02) if near else (-w - STRIP + 0.02, 0.15)
                d.box("poly", x - l / 2, y(t0), x + l / 2, y(t1))
                tc = 0.335 if near else -w - 0.335
                d.box("licon", x - CUT / 2, y(tc - 0.085), x + CUT / 2, y(tc + 0.085))
                d.box("npc", left, y(tc - 0.185), right, y(tc + 0.185))
                d.box("li", x - 0.17, y(tc - 0.085), x + 0.17, y(tc + 0.085))
                d.box("mcon", x - CUT / 2, y(tc - 0.085), x + CUT / 2, y(tc + 0.085))
                if near:
                    d.box("met1", x - M1W / 2, y(tc - 0.145), x + M1W / 2, track_y[net] - face * 0.16)
                    d.via1(x, track_y[net])
                else:
                    d.box("met1", x - M1W / 2, y(tc + 0.145), x + M1W / 2, y_tap)


def channel(upper, lower):
    """Tracks, top to bottom, of the channel under `upper` (facing down) and over `lower` (facing up).

    Nets of both rows share a track, unless two verticals of different nets meet at one x:
    then each row gets its own tracks, with a free one between."""
    up = upper.up if upper else []
    low = lower.up if lower else []
    up_nets, low_nets = list(dict.fromkeys(n for _, n in up)), list(dict.fromkeys(n for _, n in low))
    if any(a != b and abs(xu - xl) < M1W + 0.14 for xu, a in up for xl, b in low):
        return [[n] for n in up_nets] + [[]] + [[n] for n in low_nets]
    return [[n] for n in up_nets if n not in low_nets] + [[n] for n in up_nets if n in low_nets] + \
        [[n] for n in low_nets if n not in up_nets]


class Region:
    """Rows in one well: kind "p" (pfets in n-well, n-taps), "n" (nfets on the substrate) or
    "iso" (nfets in an isolated p-well: deep n-well with an n-well ring tied to `ring_net`).
    A region whose one row is a Wells has a well for each of its rows."""

    def __init__(self, kind, rail, rows, ring_net=None):
        self.kind, self.rail, self.rows, self.ring_net = kind, rail, rows, ring_net
        self.wells = isinstance(rows[0], Wells)


class Wells:
    """Rows side by side, each in its own well tied to its rail: pfets in n-wells WELL_GAP apart,
    or nfets in p-wells that share one deep n-well, with a bar of the n-well ring between them.
    Each well's rail rises from its lower tap row to a track of the channel."""

    def __init__(self, kind, rows, strap=False):
        x = 0.0
        self.rows = []
        for rail, fingers in rows:
            row = Row("p" if kind == "p" else "n", rail, fingers, x0=x, strap=strap)
            self.rows.append(row)
            x = row.x1 + 2 * (D_TAP + RING) + WELL_GAP[kind]
        self.x1 = self.rows[-1].x1
        self.height = max(r.height for r in self.rows)
        self.risers = [(r.x1 + 0.35, r.rail) for r in self.rows]
        self.up = [u for r in self.rows for u in r.up] + self.risers

    def spans(self):
        return [(r.rail, r.x0 - D_TAP - RING, r.x1 + D_TAP + RING) for r in self.rows]

    def draw(self, d, yc, face, y_tap, track_y):
        for r in self.rows:
            r.draw(d, yc, face, y_tap, track_y)


def spaced(layers, quiet):
    """Channel slots with QUIET_GAP free slots between a net of `quiet` and any other net."""
    out = []
    for slot in layers:
        prev = next((s for s in reversed(out) if s), None)
        if slot and prev and not set(slot) & set(prev) and set(slot + prev) & set(quiet):
            free = len(out) - max(i for i, s in enumerate(out) if s) - 1
            out += [[] for _ in range(max(0, QUIET_GAP - free))]
        out.append(slot)
    return out


def draw_cell(name, regions, ports, mims=(), ring=False, wide=(), quiet=()):
    """With `ring`, a substrate tap ring on VSS runs around every well, its lowest side the last
    region's lowest tap row (a region of kind "n"); the spines stand outside it. Nets in `wide`
    carry signal current: each takes WIDE tracks as one met2 band and WIDE spine columns. Nets in
    `quiet` follow a signal node and must keep their capacitance low: their tracks and spines keep
    QUIET_GAP free pitches from every other net's."""
    d = Drawing(name)
    x_left = -RING - D_TAP
    x_field = max(max(r.x1 for r in reg.rows if r) + (3.5 if reg.kind == "iso" else 0.0) for reg in regions) + D_TAP + RING + 1.5
    if ring:
        assert regions[-1].kind == "n" and regions[-1].rail == "VSS"
        # well edges: an n-well 0.18 past its taps, an isolated p-well's ring 1.73; rails leave on met1 0.8
        reach = [max(r.x1 for r in reg.rows if r) + D_TAP + RING + (1.73 if reg.kind == "iso" else 0.8) for reg in regions]
        ring_x = (x_left - 1.73 - RING_GAP - TAPH, max(reach) + RING_GAP)
        x_field = ring_x[1] + TAPH + 1.0
    tracks, rails = {}, []       # net -> [(y, x_first)], [(net, y, x_end)]
    y = 0.0
    for k, reg in enumerate(regions):
        if k:
            y -= GAPS.get((regions[k - 1].kind, reg.kind), 1.5)
        x_right = max(r.x1 for r in reg.rows if r) + D_TAP + RING
        tap_kind = "n" if reg.kind == "p" else "p"
        pairs = [reg.rows[i:i + 2] + [None] * (2 - len(reg.rows[i:i + 2])) for i in range(0, len(reg.rows), 2)]
        assert not reg.wells or len(reg.rows) == 2 and reg.rows[1] is None, "a Wells row faces no other"
        top = y
        tap_ys = [y - TAPH / 2]
        for upper, lower in pairs:
            layers = spaced([slot for nets in channel(upper, lower)
                             for slot in ([nets] * WIDE if any(n in wide for n in nets) else [nets])], quiet)
            yc_up = tap_ys[-1] - TAPH / 2 - D_TAP - upper.height
            ch_top = yc_up - STRIP - MARGIN
            track_y = {}
            for i, nets in enumerate(layers):
                for n in nets:
                    track_y.setdefault(n, []).append(ch_top - TRACK / 2 - i * TRACK)
            ch_bot = ch_top - TRACK * len(layers) - MARGIN
            yc_low = ch_bot - STRIP if layers else yc_up - 2 * STRIP - 0.3
            upper_y = {n: ys[0] for n, ys in track_y.items()}
            lower_y = {n: ys[-1] for n, ys in track_y.items()}
            upper.draw(d, yc_up, -1, tap_ys[-1], upper_y)
            if lower:
                lower.draw(d, yc_low, +1, yc_low - lower.height - D_TAP - TAPH / 2, lower_y)
                next_tap = yc_low - lower.height - D_TAP - TAPH / 2
            else:
                next_tap = (yc_low if layers else yc_up - STRIP) - D_TAP - TAPH / 2
            for n, ys in track_y.items():
                xs = [x for r in (upper, lower) if r for x, m in r.up if m == n]
                for ty in ys:
                    tracks.setdefault(n, []).append((ty, min(xs) - 0.2))
            if reg.wells:
                for x, net in upper.risers:
                    d.box("met1", x - M1W / 2, next_tap, x + M1W / 2, upper_y[net] + 0.16)
                    d.via1(x, upper_y[net])
            tap_ys.append(next_tap)
        bottom = tap_ys[-1] - TAPH / 2
        spans = reg.rows[0].spans() if reg.wells else [(reg.rail, x_left, x_right)]
        for rail, xl, xr in spans:
            for ty in tap_ys:
                d.tap_strip(tap_kind, xl, ty - TAPH / 2, xr, ty + TAPH / 2)
                if not reg.wells:
                    rails.append((rail, ty, xr))
            for xc in (xl, xr - RING):
                for a, b in zip(tap_ys[:-1], tap_ys[1:]):
                    d.tap_strip(tap_kind, xc, b + TAPH / 2 - 0.01, xc + RING, a - TAPH / 2 + 0.01, metal=False)
            if reg.kind == "p":
                d.box("nwell", xl - 0.18, bottom - 0.18, xr + 0.18, top + 0.18)
        if reg.kind == "iso":
            outer = 1.33
            xl, xr = spans[0][1], spans[-1][2]
            d.box("dnwell", xl - outer, bottom - outer, xr + outer, top + outer)
            ring = (xl - outer - 0.4, bottom - outer - 0.4, xr + outer + 0.4, top + outer + 0.4)
            for (a, b, c, e) in ring_boxes(*ring, 1.43):
                d.box("nwell", a, b, c, e)
            # a bar of the ring between neighbouring p-wells
            for (_, _, xr0), (_, xl1, _) in zip(spans[:-1], spans[1:]):
                d.box("nwell", xr0 + 0.3, ring[1], xl1 - 0.3, ring[3])
            ring_tap = ring_boxes(xl - outer + 0.1, bottom - outer + 0.1, xr + outer - 0.1, top + outer - 0.1, TAPH)
            for i, (a, b, c, e) in enumerate(ring_tap):
                d.tap_strip("n", a, b + (0.0 if i < 2 else TAPH), c, e - (0.0 if i < 2 else TAPH), metal=i < 2)
            rails.append((reg.ring_net, top + outer - 0.1 - TAPH / 2, xr))
        y = bottom
    if ring:
        top = 0.18 + RING_GAP
        (xl, xr), low = ring_x, y + TAPH
        d.tap_strip("p", xl, top, xr + TAPH, top + TAPH)
        # the lowest side continues the last region's lowest tap row
        x_end = max(r.x1 for r in regions[-1].rows if r) + D_TAP + RING
        d.tap_strip("p", xl, y, x_left, low)
        d.tap_strip("p", x_end, y, xr + TAPH, low)
        for xc in (xl, xr):
            d.tap_strip("p", xc, low - 0.01, xc + TAPH, top + 0.01, metal=False)
    y -= 1.5

    # MIMS: stacked right of the spines; each plate reaches its spine by met2 at a height where the
    # spine field has no met2
    busy = [ty for pts in tracks.values() for ty, _ in pts] + [ty for _, ty, _ in rails]
    links, y_mim, mim_y = [], 0.0, {}
    for cap in mims:
        w, l = cap.w, cap.l
        while True:
            found = []
            for net in cap.nets[:2]:
                free = [snap(y_mim - 0.3 - 0.05 * i) for i in range(int((l - 0.6) / 0.05) + 1)]
                # a met3 island 1.2 from the bottom plate's tongue
                ly = next((v for v in free if all(abs(v - b) > 0.45 for b in busy)
                           and all(abs(v - u) > 1.85 for _, u, _ in links + found)), None)
                found.append((net, ly, cap))
            if all(ly is not None for _, ly, _ in found):
                break
            y_mim -= 0.5    # no free height beside this MIM: move it down
        links += found
        mim_y[id(cap)] = y_mim
        y_mim -= l + 3.0

    # SPINES: one met1 column per net, the rails' first
    wanted = {}
    for n, pts in tracks.items():
        wanted.setdefault(n, []).extend(ty for ty, _ in pts)
    for n, ty, _ in rails:
        wanted.setdefault(n, []).append(ty)
    for n, ly, _ in links:
        wanted.setdefault(n, []).append(ly)
    rail_nets = list(dict.fromkeys(n for n, _, _ in rails))
    columns, spine_x = [], {}
    for group in (rail_nets, sorted((n for n in wanted if n not in rail_nets), key=lambda n: -max(wanted[n]))):
        first = len(columns)
        for n in group:
            lo, hi = min(wanted[n]) - 0.5, max(wanted[n]) + 1.5
            if n in wide:
                spine_x[n] = x_field + len(columns) * SPINE
                columns += [[(lo, hi)] for _ in range(WIDE)]
                continue
            if n in quiet:
                # the spine in the middle of its own free columns, which no net of its span takes
                spine_x[n] = x_field + (len(columns) + QUIET_GAP) * SPINE
                columns += [[(lo, hi)] for _ in range(2 * QUIET_GAP + 1)]
                continue
            free = [i for i in range(first, len(columns)) if all(hi < a - 0.6 or lo > b + 0.6 for a, b in columns[i])]
            if not free:
                columns.append([])
                free = [len(columns) - 1]
            columns[free[0]].append((lo, hi))
            spine_x[n] = x_field + free[0] * SPINE
    def spine_cols(n):
        return [spine_x[n] + i * SPINE for i in range(WIDE if n in wide else 1)]
    for n, ys in wanted.items():
        x = spine_x[n]
        d.box("met1", x - M1W / 2, min(ys) - 0.2, spine_cols(n)[-1] + M1W / 2, max(ys) + (1.2 if n in ports else 0.2))
    for n, pts in tracks.items():
        for ty, x0 in pts:
            d.box("met2", x0, ty - 0.13, spine_cols(n)[-1] + 0.16, ty + 0.13)
            for x in spine_cols(n):
                d.via1(x, ty)
        if n in wide:
            # neighbouring slots of one band join
            for (ta, xa), (tb, xb) in zip(sorted(pts), sorted(pts)[1:]):
                if tb - ta < TRACK + 0.01:
                    d.box("met2", max(xa, xb), ta, spine_cols(n)[-1] + 0.16, tb)
    for n, ty, x_right in rails:
        d.box("met1", x_right, ty - 0.25, x_right + 0.8, ty + 0.25)
        d.via1(x_right + 0.6, ty)
        d.box("met2", x_right + 0.44, ty - 0.13, spine_x[n] + 0.16, ty + 0.13)
        d.via1(spine_x[n], ty)
    x_mim = x_field + len(columns) * SPINE + 4.0
    for cap in mims:
        y_mim = mim_y[id(cap)]
        d.mim(x_mim, y_mim - cap.l, cap.w, cap.l)
        for net, ly, c in links:
            if c is not cap:
                continue
            xv = x_mim - 3.3
            if net == cap.nets[0]:
                # top plate: met4 out to a met3 island 1.34 from the MIM (Magic's capm.11)
                d.box("met4", x_mim - 2.9, ly - 0.3, x_mim + 0.4, ly + 0.3)
                d.box("via3", x_mim - 2.7, ly - 0.1, x_mim - 2.5, ly + 0.1)
                d.box("met3", x_mim - 3.6, ly - 0.3, x_mim - 2.4, ly + 0.3)
            else:
                # bottom plate: a met3 tongue
                d.box("met3", x_mim - 3.6, ly - 0.3, x_mim, ly + 0.3)
            d.box("via2", xv - 0.1, ly - 0.1, xv + 0.1, ly + 0.1)
            d.box("met2", xv - 0.2, ly - 0.15, xv + 0.2, ly + 0.15)
            d.box("met2", spine_x[net] - 0.16, ly - 0.13, xv, ly + 0.13)
            d.via1(spine_x[net], ly)
    # PORTS
    x_free = x_field + len(columns) * SPINE
    for p in ports:
        if p in wanted:
            x, yl = spine_x[p], max(wanted[p])
            d.label("met1", x - M1W / 2, yl + 0.2, x + M1W / 2, yl + 1.2, p)
        else:
            d.box("met1", x_free - M1W / 2, y, x_free + M1W / 2, y + 2.0)
            d.label("met1", x_free - M1W / 2, y, x_free + M1W / 2, y + 2.0, p)
            x_free += SPINE
    return d


def ring_boxes(x0, y0, x1, y1, t):
    return [(x0, y0, x1, y0 + t), (x0, y1 - t, x1, y1), (x0, y0, x0 + t, y1), (x1 - t, y0, x1, y1)]


# COMMON CENTROID
def centroid_rows(units, rail, rows, pitch):
    """Unit fingers on a grid of `rows` rows; pairs of fingers share a drain.

    Drains take point-symmetric pairs of slots from the centre outward, each going to the
    drain furthest behind its share; inside a drain the smallest weights sit nearest the
    centre, again in point-symmetric pairs."""
    groups = {}
    for u in units:
        drain, gate, source = u.nets[0], u.nets[1], u.nets[2]
        assert source == rail and u.nets[3] == rail, u.name
        groups.setdefault(drain, {}).setdefault(gate, []).append(u)
    w, l = units[0].w, units[0].l
    assert all((u.w, u.l) == (w, l) for u in units), "units differ in size"
    need = {dr: (sum(len(v) for v in g.values()) + 1) // 2 for dr, g in groups.items()}
    cols = max(1, math.ceil(sum(need.values()) / rows))
    height = w + 6.0

    def pos(r, c):
        return ((c - (cols - 1) / 2) * 2 * pitch, (r - (rows - 1) / 2) * height)

    def mirror(s):
        return (rows - 1 - s[0], cols - 1 - s[1])
    slots = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda s: (round(math.hypot(*pos(*s)), 3), s))
    orbits = list(dict.fromkeys(tuple(dict.fromkeys([s, mirror(s)])) for s in slots if s <= mirror(s)))
    orbits.sort(key=lambda o: slots.index(o[0]))
    owner, left, spare = {}, dict(need), rows * cols - sum(need.values())
    # drains of odd need take single slots nearest the centre; a spare slot of those orbits stays a dummy
    odd = [dr for dr in groups if need[dr] % 2]
    for orbit in orbits:
        if not odd:
            break
        for t in orbit:
            if odd:
                owner[t] = odd.pop(0)
                left[owner[t]] -= 1
            elif spare:
                owner[t] = None
                spare -= 1
    for orbit in orbits:
        free = [t for t in orbit if t not in owner]
        while free:
            live = [dr for dr in groups if left[dr] > 0]
            if not live:
                break
            dr = max(live, key=lambda dr: (left[dr] / need[dr], -list(groups).index(dr)))
            for t in free[:left[dr]]:
                owner[t] = dr
                left[dr] -= 1
            free = [t for t in orbit if t not in owner]
    fingers = {}
    for dr, gates in groups.items():
        spots = sorted(((s[0], 2 * s[1] + k) for s in owner if owner[s] == dr for k in (0, 1)),
                       key=lambda f: (round(math.hypot((f[1] - cols + 0.5) * pitch, pos(f[0], 0)[1]), 3), f))
        twin = {f: (rows - 1 - f[0], 2 * cols - 1 - f[1]) for f in spots}
        taken = set()
        # odd weights take the fingers whose mirror image is not this drain's
        for gate, members in sorted(gates.items(), key=lambda kv: (len(kv[1]), kv[0])):
            count = len(members)
            if count % 2:
                free = [f for f in spots if f not in taken]
                single = next((f for f in free if twin[f] not in spots or twin[f] in taken), free[0])
                taken.add(single)
                fingers[single] = (dr, gate)
                count -= 1
            for f in spots:
                if count == 0:
                    break
                m = twin[f]
                if f not in taken and m not in taken and m in spots and m != f:
                    taken |= {f, m}
                    fingers[f] = fingers[m] = (dr, gate)
                    count -= 2
            for f in spots:
                if count == 0:
                    break
                if f not in taken:
                    taken.add(f)
                    fingers[f] = (dr, gate)
                    count -= 1
            assert count == 0
    out = []
    for r in range(rows):
        row = [Finger(rail, rail, rail, w, l)]
        for c in range(2 * cols):
            dr, gate = fingers.get((r, c), (None, rail))
            if dr is None:
                row.append(Finger(rail, rail, rail, w, l))
            elif c % 2 == 0:
                row.append(Finger(rail, gate, dr, w, l))
            else:
                row.append(Finger(dr, gate, rail, w, l))
        row.append(Finger(rail, rail, rail, w, l))
        out.append(row)
    return out, (w, l, 2 * cols + 2)


def dummy_row(kind, rail, w, l, n, x0):
    return Row(kind, rail, [Finger(rail, rail, rail, w, l) for _ in range(n)], x0=x0)


def periphery(devices, kind, rail):
    return [Finger(d.nets[2], d.nets[1], d.nets[0], d.w, d.l) for d in devices if d.kind == kind]


def device_groups(devices, kind):
    """Consecutive instances of one kind with the same nets and size: the fingers of one device."""
    out = []
    for d in devices:
        if d.kind != kind:
            continue
        if out and (out[-1][0].nets, out[-1][0].w, out[-1][0].l) == (d.nets, d.w, d.l):
            out[-1].append(d)
        else:
            out.append([d])
    return out


def beside_array(kind, rail, groups, unit, x0s, limit):
    """The array's dummy rows (unit = w, l, count; starting at x0s), each extended by the devices
    at least half as wide a finger as the units, whole and in netlist order, each into the first
    row that then still ends within `limit`. Returns those rows and the other devices' fingers."""
    w, l, n = unit

    def row(x0, extra):
        dummy = [Finger(rail, rail, rail, w, l) for _ in range(n)]
        return Row(kind, rail, dummy + [Finger(f.left, f.gate, f.right, f.w, f.l) for f in extra], x0=x0)
    beside, rest = [[] for _ in x0s], []
    for g in groups:
        fs = [Finger(d.nets[2], d.nets[1], d.nets[0], d.w, d.l) for d in g]
        k = next((k for k, x0 in enumerate(x0s) if g[0].w >= w / 2 and row(x0, beside[k] + fs).x1 <= limit), None)
        if k is None:
            rest += fs
        else:
            beside[k] += fs
    return [row(x0, extra) for x0, extra in zip(x0s, beside)], rest


# CELLS
def trim_mirror(devices, ports):
    units = {k: [d for d in devices if d.kind == k and d.depth > 1] for k in ("pfet", "nfet")}
    own = [d for d in devices if d.depth == 1]
    pitch = {k: units[k][0].l + SD for k in units}
    p_rows, (pw, pl, pn) = centroid_rows(units["pfet"], "VDD", 4, pitch["pfet"])
    # as many n rows as give the p side's width
    width = pn * pitch["pfet"]
    total_n = len(units["nfet"])
    n_count = min(range(2, 20), key=lambda r: abs((math.ceil(total_n / 2 / r) * 2 + 2) * pitch["nfet"] - width))
    n_rows, (nw, nl, nn) = centroid_rows(units["nfet"], "VSS", n_count, pitch["nfet"])

    # the lower row of a facing pair sits a quarter pitch over: verticals of the two never meet
    def offset(i, k):
        return snap(pitch[k] / 4) if i % 2 else 0.0

    # The p cascodes are as tall as the p units: they extend the array's two dummy rows into the
    # width that the n array leaves, so that only the short p periphery takes a row of its own.
    limit = max(Row("n", "VSS", r, x0=offset(i + 1, "nfet")).x1 for i, r in enumerate(n_rows))
    x0s = [offset(1, "pfet"), offset(len(p_rows), "pfet")]
    beside, short = beside_array("p", "VDD", device_groups(own, "pfet"), (pw, pl, pn), x0s, limit)
    p_list = [Row("p", "VDD", short), beside[0]]
    p_list += [Row("p", "VDD", r, x0=offset(i, "pfet")) for i, r in enumerate(p_rows)]
    p_list += [beside[1]]
    if len(p_list) % 2:
        p_list.append(None)
    n_list = [dummy_row("n", "VSS", nw, nl, nn, 0.0)]
    n_list += [Row("n", "VSS", r, x0=offset(i + 1, "nfet")) for i, r in enumerate(n_rows)]
    n_list += [dummy_row("n", "VSS", nw, nl, nn, offset(len(n_rows) + 1, "nfet"))]
    res = [d for d in own if d.kind == "res"]
    n_list += [Row("n", "VSS", periphery(own, "nfet", "VSS"), resistors=res)]
    if len(n_list) % 2:
        n_list.append(None)
    # cc_a's lines follow node B through its loop diodes: their capacitance loads B
    return draw_cell("trim_mirror", [Region("p", "VDD", p_list), Region("n", "VSS", n_list)], ports,
                     quiet=("P2", "N2"))


def instance_base(name):
    """xm8c -> xm8: the netlist gives one instance a finger, lettered after the device's name."""
    head = name.rstrip("abcdefghijklmnopqrstuvwxyz")
    return head if head != name and head[-1].isdigit() else name


def by_device(devices):
    """Devices by name, each the list of its finger (or segment) instances in netlist order."""
    out = {}
    for d in devices:
        out.setdefault(instance_base(d.name), []).append(d)
    return out


def fingers(devs):
    return [Finger(d.nets[2], d.nets[1], d.nets[0], d.w, d.l) for d in devs]


def dummies(fingers, rail):
    f = fingers[0]
    return [Finger(rail, rail, rail, f.w, f.l)] + fingers + [Finger(rail, rail, rail, f.w, f.l)]


def centroid(a, b, rail):
    """Two devices of equal finger count in A B B A, in drain-sharing pairs where the count allows."""
    fa, fb = fingers(a), fingers(b)
    assert len(fa) == len(fb) and {(f.w, f.l) for f in fa} == {(f.w, f.l) for f in fb}
    unit = 2 if len(fa) % 4 == 0 else 1
    order = []
    while fa:
        order += fa[:unit] + fb[:2 * unit] + fa[unit:2 * unit]
        fa, fb = fa[2 * unit:], fb[2 * unit:]
    return dummies(order, rail)


def loop_wells(kind, dev, diode, copy, followers=()):
    """A loop pair in wells Y | X X | Y: the diode's halves in the outer wells, the copy in the
    middle one. Each half has an even finger count, so it starts and ends on its source: the
    halves are mirror images about the row's centre and the dummies abut the sources. The
    sources carry the signal, so they strap to their track on metal. Each of `followers` (body
    at its source) takes one more well of its own after them, on its source."""
    d, c = fingers(dev[diode]), fingers(dev[copy])
    assert len(d) % 4 == 0 and len(c) % 4 == 0, "even finger count in each half"
    y, x = dev[diode][0].nets[3], dev[copy][0].nets[3]
    half = len(d) // 2
    wells = [(y, dummies(d[:half], y)), (x, dummies(c, x)), (y, dummies(d[half:], y))]
    for name in followers:
        body = dev[name][0].nets[3]
        assert all(f.nets[2] == body == f.nets[3] for f in dev[name]), f"{name}: body at its source"
        wells.append((body, fingers(dev[name])))
    return Wells(kind, wells, strap=True)


def rows_of(kind, rail, names, dev, placed):
    """One Row a list of names: a name places all fingers of that device, a pair (a, b) places
    two devices in common centroid, resistors in a row go to one bank."""
    out = []
    for row in names:
        fs, res = [], []
        for item in row:
            group = item if isinstance(item, tuple) else (item,)
            placed.update(group)
            if dev[group[0]][0].kind == "res":
                res.append(dev[group[0]])
            elif len(group) == 2:
                fs += centroid(dev[group[0]], dev[group[1]], rail)
            else:
                fs += fingers(dev[group[0]])
        out.append(Row(kind, rail, fs, resistors=[Bank(res)] if res else []))
    return out + [None] * (len(out) % 2)


# cccii's floorplan, top to bottom. A new device is placed by adding its name to a row list;
# rows pair up across a shared channel, so a new list makes a new row.
CCCII_VDD_ROWS = [["xm8", "xm23"],
                  ["xm11", "xm30", "xm24"],
                  [("xm15", "xm19"), "xm17", "xm25"],
                  ["xm20"]]
CCCII_LOOP_P = ("xm3", "xm4")   # diode, copy
CCCII_LOOP_N = ("xm1", "xm2")
CCCII_FOLLOWERS_N = ("xm14", "xm22")   # nfet followers, body at source: wells beside the loop nfets'
CCCII_VSS_ROWS = [["xm10", "xm13"],
                  [("xm5", "xm9"), "xm7", "xm12"],
                  ["xm18", "xm21", "xm31", "xm16", "xm26"],
                  ["xr1", "xr2", "xr3"]]
CCCII_MIMS = ["xc4", "xc2", "xc1"]


def cccii(devices, ports):
    dev = by_device(devices)
    placed = set(CCCII_LOOP_P + CCCII_LOOP_N + CCCII_FOLLOWERS_N + tuple(CCCII_MIMS))
    # The loop pairs have bodies Y and X: each half-device gets its own well, in the order
    # Y X X Y along the row (the two X halves share one well), so that both devices of a pair
    # have their centroid at the row's centre. Side by side, because the wells of one row
    # share the row's channel and tap rows: n-wells 1.27 apart, and the loop nfets' p-wells
    # in one deep n-well with bars of its ring between them (6.3 um between deep n-wells).
    # The nfet followers xm14 and xm22 (bodies at their sources) take two more p-wells in
    # that deep n-well, right of the loop's: the loop halves stay mirror images.
    # Loop fingers are 3.5 to 7 um wide: with 1.7 to 3.5 um fingers Rx fell 6.4% from 27 to 85 C at
    # fs, 1.71 V (4.4% now), which took f0_temp in the high range to +10%.
    loop_p = loop_wells("p", dev, *CCCII_LOOP_P)
    loop_n = loop_wells("iso", dev, *CCCII_LOOP_N, followers=CCCII_FOLLOWERS_N)
    vdd = rows_of("p", "VDD", CCCII_VDD_ROWS, dev, placed)
    vss = rows_of("n", "VSS", CCCII_VSS_ROWS, dev, placed)
    missing = set(dev) - placed
    assert not missing, f"not in a row list of cccii: {sorted(missing)}"
    regions = [Region("p", "VDD", vdd), Region("p", None, [loop_p, None]),
               Region("iso", None, [loop_n, None], ring_net="VDD"), Region("n", "VSS", vss)]
    mims = [dev[m][0] for m in CCCII_MIMS]
    return draw_cell("cccii", regions, ports, mims, ring=True, wide=("X", "Y"))


def main(cells):
    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    for cell in cells:
        subckts = read_netlist(os.path.join(ROOT, "ip", cell + ".spice"))
        devices = flatten(subckts, cell)
        d = globals()[cell](devices, subckts[cell][0])
        path = os.path.join(ROOT, "build", "gds", cell + ".gds")
        d.layout.write(path)
        print(f"{cell}: {len(devices)} devices, {path}")


if __name__ == "__main__":
    main(sys.argv[1:] or DRAWN)
