"""wisla_core: the drawn LNA core, placed from the kit's PCells and joined with straight metal.

Run from the project's root with `make layout`, which calls
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/wisla_core.py
with TMPDIR set to the checkout's own build/tmp (the kit's PCell library writes its preprocessed
modules to fixed names in the temp folder, so builds at once must not share one).
It writes build/gds/wisla_core.gds (top cell wisla_core).

Every device's kind, w, l and ng are read from the cells' SPICE when the script runs (the instance
lines of wisla_core and the blocks under it, flattened), and every device is placed by its PCell's
bounding box, so a resized device needs no edit here.

Wiring: devices stand in rows on a tap strip (ptap1 for NMOS rows, a 1 um ntap1 for the PMOS
rows, whose Metal1 is the row's vss or vdd rail). Each source/drain strip takes Via1 on its end
towards its net (Metal1 widened there only) and a vertical Metal2 strip to a horizontal Metal3
track of its net above or below the row, or to the rail; so source and drain Metal2 never run side
by side over the channel. Gates are joined by a poly bar with contacts on every finger (M1's on
both ends of every finger) and a Metal1 bar, carried to their track by Metal2 at the device's left
side. Metal4 runs only vertically, joining a net's tracks, rails and MIM plates at one x (`reach`
and `trunks`); Metal5 and TopMetal1 carry the MIMs and the RF pins at the core's edge.
"""
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL_FILES = ["wisla_core", "lna_stage", "bias_dac", "cap_bank", "sf_buffer"]
TOP = "wisla_core"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd", "rhigh": "rhigh"}


# ---------------------------------------------------------------- netlist
def read_subckts():
    """{name: (ports, [tokens of each instance line])} from the cells' SPICE."""
    subs, cur = {}, None
    for name in CELL_FILES:
        text = open(os.path.join(ROOT, "cells", name + ".spice")).read().replace("\n+", " ")
        for line in text.splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                cur = subs[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                cur = None
            elif cur is not None and words[0][0] in "Xx":
                cur[1].append(words)
    return subs


def number(text):
    found = re.fullmatch(r"([\d.eE+-]+)(u|n)?", text)
    if not found:
        raise ValueError(f"unreadable size {text}")
    return float(found[1]) * {"u": 1.0, "n": 1e-3, None: 1e6}[found[2]]


class Device:
    def __init__(self, name, model, nets, params):
        self.name, self.model, self.nets = name, model, nets
        self.kind = MODELS[model]
        self.w, self.l = number(params["w"]), number(params["l"])
        self.ng = int(params.get("ng", 1))
        if "m" in params:
            raise ValueError(f"{name}: m= is not drawn; repeat the instance")


def flatten(subs, name=TOP, prefix="", netmap=None):
    """Every device under NAME, with top-level net names (inner nets as PATH.net)."""
    ports, lines = subs[name]
    netmap = netmap or {p: p for p in ports}
    devices = []
    for words in lines:
        model_at = max(i for i, w in enumerate(words) if "=" not in w)
        model, nets = words[model_at], [netmap.get(n, prefix + n) for n in words[1:model_at]]
        params = dict(w.split("=", 1) for w in words[model_at + 1:])
        if model in subs:
            devices += flatten(subs, model, prefix + words[0] + ".", dict(zip(subs[model][0], nets)))
        elif model in MODELS:
            devices.append(Device(prefix + words[0], model, nets, params))
        else:
            raise ValueError(f"{words[0]}: unknown model {model}")
    return devices


DEVICES = flatten(read_subckts())
USED = set()


def take(pattern):
    """The devices whose full name matches PATTERN, in netlist order; each is placed once."""
    found = [d for d in DEVICES if re.fullmatch(pattern, d.name)]
    if not found:
        raise ValueError(f"no device matches {pattern}")
    for d in found:
        if d.name in USED:
            raise ValueError(f"{d.name} placed twice")
        USED.add(d.name)
    return found


def dummy(like, net="vss"):
    """A dummy of a unit's size with every terminal at NET (LVS drops it as shorted)."""
    return Device("dummy", like.model, [net] * 4, {"w": f"{like.w}u", "l": f"{like.l}u", "ng": str(like.ng)})


# ---------------------------------------------------------------- drawing
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(TOP)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0)}
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# cut size, space, enclosure by the metal below, by the metal above (V1-V4, TV1 rules)
VIA_RULES = {"Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05),
             "Via3": (0.19, 0.22, 0.05, 0.05), "Via4": (0.19, 0.22, 0.05, 0.05),
             "TopVia1": (0.42, 0.42, 0.1, 0.42)}
PIN_DT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25)}


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via_array(layer, x1, y1, x2, y2):
    """As many cuts of LAYER as fit in the box (cut edges inside it)."""
    size, space = VIA_RULES[layer][:2]
    nx = max(1, int((x2 - x1 + space) // (size + space)))
    ny = max(1, int((y2 - y1 + space) // (size + space)))
    ox = round((x1 + x2 - nx * size - (nx - 1) * space) / 2 / 0.005) * 0.005   # on the 5 nm grid
    oy = round((y1 + y2 - ny * size - (ny - 1) * space) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(x, y, lo, hi, w=0.7, h=0.7):
    """A via stack centred at (x, y) from metal LO to metal HI; cuts fill a w x h area."""
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b):
        cut = VIAS[i]
        size, space, enc_lo, enc_hi = VIA_RULES[cut]
        cw, ch = max(w, size), max(h, size)
        via_array(cut, x - cw / 2, y - ch / 2, x + cw / 2, y + ch / 2)
        for metal, enc in ((METALS[i], enc_lo), (METALS[i + 1], enc_hi)):
            least_m = 1.64 if metal == "TopMetal1" else 0.38     # TM1.a; Mn.d area 0.144 um^2
            pw, ph = max(cw + 2 * enc, least_m), max(ch + 2 * enc, least_m)
            box(metal, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)


def label(layer, net, x, y):
    top.shapes(ly.layer(*PIN_DT[layer])).insert(pya.Text(net, um(x), um(y)))


PCELLS = {}


def pcell(dev):
    key = (dev.kind, dev.w, dev.l, dev.ng)
    if key not in PCELLS:
        if dev.kind in ("nmos", "pmos"):
            fw = dev.w / dev.ng
            if fw < 0.3 and abs(fw * 100 - round(fw * 100)) > 1e-6:
                raise ValueError(f"{dev.name}: finger {fw} um under 0.3 um is no multiple of 10 nm")
            params = {"w": f"{dev.w}u", "l": f"{dev.l}u", "ng": dev.ng}
        else:
            params = {"w": f"{dev.w}u", "l": f"{dev.l}u"}
        PCELLS[key] = ly.create_cell(dev.kind, "SG13_dev", params)
    return PCELLS[key]


def cell_boxes(cell, layer):
    return sorted({(b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000)
                   for b in (s.bbox() for s in cell.shapes(ly.layer(*LAYERS[layer])).each())})


def insert(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))


# ---------------------------------------------------------------- rows and trunks
W, H = 200.0, 150.0          # the core's budget
CONN = {}       # net -> [(x, y)]: points on Metal4 that the net's vertical trunk at x joins
PITCH = 0.3     # space between Metal3 tracks
TRACK = 0.3     # a signal track's width


def reach(net, x, y):
    CONN.setdefault(net, []).append((round(x, 3), y))


class Row:
    """Devices side by side, bottoms at y; each terminal reaches a Metal3 track of its net.

    Metal2 verticals carry every source/drain strip, gate and resistor pad to its track; tracks
    above the row are packed (nets whose spans do not overlap share a level); nets in `below`
    get tracks under the row, and the rail net (vss on a ptap1 strip, vdd on an ntap1 strip)
    is the tap strip's Metal1 under everything.
    """

    def __init__(self, x, y, rail="vss", gap=1.4):
        self.x0, self.y, self.x, self.gap, self.rail = x, y, x, gap, rail
        self.ends = []          # (net, x, y1, y2, "strip" or "pad"[, width of the Metal2 vertical])
        self.top_y = self.bot_y = y
        self.items = []

    def mos(self, dev, both=False):
        cell = pcell(dev)
        bb = cell.bbox()
        x = self.x - bb.left / 1000
        insert(cell, x, self.y)
        d, g, s = dev.nets[:3]
        strips = [b for b in cell_boxes(cell, "Metal1") if b[1] == 0 and b[3] > 0.2]
        polys = cell_boxes(cell, "GatPoly")
        fw, y = strips[0][3], self.y
        for k, (x1, _, x2, _) in enumerate(strips):
            cx = x + (x1 + x2) / 2
            self.ends.append((s if k % 2 == 0 else d, cx, y, y + fw, "strip"))
        # gate: poly bar with contacts on every finger, Metal1 bar, Metal2 at the device's left
        px1, px2 = x + polys[0][0], x + polys[-1][2]
        xg = x - 0.6
        for side in ([1, -1] if both else [1]):
            yb = y + fw + 0.18 if side > 0 else y - 0.48
            box("GatPoly", px1 - 0.1, yb, px2 + 0.1, yb + 0.3)
            for (x1, _, x2, _) in polys:
                c1, c2 = x + x1, x + x2
                n = max(1, int((c2 - c1 - 0.14 + 0.18) // 0.34))
                o = (c1 + c2 - n * 0.16 - (n - 1) * 0.18) / 2
                for i in range(n):
                    box("Cont", o + i * 0.34, yb + 0.07, o + i * 0.34 + 0.16, yb + 0.23)
            box("Metal1", xg - 0.145, yb + 0.02, px2 + 0.1, yb + 0.28)
            if side > 0:
                self.top_y = max(self.top_y, yb + 0.3)
                via_array("Via1", xg - 0.095, yb + 0.055, xg + 0.095, yb + 0.245)
                self.ends.append((g, xg, yb + 0.02, yb + 0.28, "pad"))
            else:
                self.bot_y = min(self.bot_y, yb)
        if both:
            # M1: both bars joined at the device's left by Metal1 under a Metal2 strap with a column of
            # Via1 cuts (one cut alone is 9 ohm in series with the whole gate; the column is about 12)
            box("Metal1", xg - 0.145, y - 0.46, xg + 0.145, y + fw + 0.46)
            via_array("Via1", xg - 0.095, y - 0.4, xg + 0.095, y + fw)
            box("Metal2", xg - 0.145, y - 0.46, xg + 0.145, y + fw + 0.46)
        self.bot_y = min(self.bot_y, y + bb.bottom / 1000)
        self.items.append((dev, x, cell))
        self.x = x + bb.right / 1000 + self.gap
        return x

    def res(self, dev, rot=0):
        """A resistor, turned ROT quarter turns (0: first terminal at the bottom, 2: at the top,
        1 and 3: lying, terminals at the sides)."""
        cell = pcell(dev)
        t = pya.Trans(rot, False, 0, 0)
        bb = cell.bbox().transformed(t)
        dx, dy = um(self.x) - bb.left, um(self.y) - bb.bottom - (0 if rot % 2 else um(0.61))
        t = pya.Trans(rot, False, dx, dy)
        top.insert(pya.CellInstArray(cell.cell_index(), t))
        pads = cell_boxes(cell, "Metal1")
        first, second = min(pads, key=lambda b: b[1]), max(pads, key=lambda b: b[1])
        for net, pad in ((dev.nets[0], first), (dev.nets[1], second)):
            b = pya.Box(*[um(v) for v in pad]).transformed(t)
            x1, y1, x2, y2 = b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000
            if x2 - x1 > y2 - y1:
                via_array("Via1", x1 + 0.03, y1 + 0.055, x2 - 0.03, y2 - 0.055)
            else:
                via_array("Via1", x1 + 0.055, y1 + 0.03, x2 - 0.055, y2 - 0.03)
            box("Metal2", x1, y1, x2, y2)
            self.ends.append((net, (x1 + x2) / 2, y1, y2, "pad", max(0.29, min(x2 - x1, 1.0))))
        bb = cell.bbox().transformed(t)
        self.top_y = max(self.top_y, bb.top / 1000)
        self.bot_y = min(self.bot_y, bb.bottom / 1000)
        self.items.append((dev, bb.left / 1000, cell))
        self.x = bb.right / 1000 + self.gap
        return bb.left / 1000

    def skip(self, dx):
        self.x += dx

    def finish(self, below=(), order=(), wide=None, to=None, tap=True):
        """Tracks, Metal2 verticals, the rail; `to` {net: [x]} joins nets to Metal4 trunks."""
        wide, to = wide or {}, to or {}
        span = {}
        for net, x, *_ in self.ends:
            if net != self.rail:
                lo, hi = span.get(net, (x, x))
                span[net] = (min(lo, x), max(hi, x))
        for net, xs in to.items():
            if net != self.rail:
                if net not in span:
                    raise ValueError(f"row at y={self.y}: {net} has no terminal here")
                lo, hi = span[net]
                span[net] = (min([lo] + xs), max([hi] + xs))
        self.track = {}
        rank = {n: i for i, n in enumerate(list(below) + list(order))}

        def pack(nets):
            levels, where = [], {}          # levels: [width, [(lo, hi)]]
            for net in sorted(nets, key=lambda n: (rank.get(n, 99), span[n][0])):
                lo, hi = span[net][0] - 0.4, span[net][1] + 0.4
                w = wide.get(net, TRACK)
                for i, (lw, used) in enumerate(levels):
                    if lw == w and all(hi + 0.5 < a or lo - 0.5 > b for a, b in used):
                        used.append((lo, hi))
                        where[net] = i
                        break
                else:
                    levels.append([w, [(lo, hi)]])
                    where[net] = len(levels) - 1
            return levels, where

        levels, where = pack([n for n in span if n in below])
        y = self.bot_y - 0.5
        for i, (lw, _) in enumerate(levels):
            for net in [n for n, k in where.items() if k == i]:
                self.track[net] = (y - lw / 2, lw)
            y -= lw + PITCH
        rail_top = y + PITCH - 0.5
        levels, where = pack([n for n in span if n not in below])
        y = self.top_y + 0.5
        for i, (lw, _) in enumerate(levels):
            for net in [n for n, k in where.items() if k == i]:
                self.track[net] = (y + lw / 2, lw)
            y += lw + PITCH
        self.y_top_edge = y - PITCH
        # the rail: a tap strip under the row
        x1, x2 = self.x0 - 2.5, self.x - self.gap + 2.5
        self.rail_y = None
        if tap:
            kind = "ntap1" if self.rail == "vdd" else "ptap1"
            self.rail_y = rail_top - 0.5
            cell = ly.create_cell(kind, "SG13_dev", {"w": f"{round(x2 - x1, 3)}u", "l": "1.0u"})
            insert(cell, x1, rail_top - 1.0)
            box("Metal1", x1 + 0.16, rail_top - 0.92, x2 - 0.16, rail_top - 0.08)
            self.y_bot_edge = rail_top - 1.0 - (0.24 if kind == "ntap1" else 0.03)
        else:
            self.y_bot_edge = rail_top
        rail_stacks = to.get(self.rail, [])
        for net, x, y1, y2, kind, *wv in self.ends:
            wv = wv[0] if wv else 0.29
            if net == self.rail:
                ty = self.rail_y
            elif net in self.track:
                ty = self.track[net][0]
            else:
                raise ValueError(f"row at y={self.y}: net {net} has no track")
            if kind == "strip":
                # Via1 only on the strip's end towards its track: Metal2 of source and drain
                # then never runs side by side over the channel (no added drain-source capacitance)
                reach_len = min(y2 - y1, 1.2)
                y1, y2 = (y2 - reach_len, y2) if ty > y2 else (y1, y1 + reach_len)
                box("Metal1", x - 0.145, y1, x + 0.145, y2)      # the strip widened under its cuts only
                via_array("Via1", x - 0.095, y1 + 0.06, x + 0.095, y2 - 0.06)
            if net == self.rail:
                box("Metal2", x - wv / 2, ty - 0.2, x + wv / 2, y2)
                near = [sx for sx in rail_stacks if abs(x - sx) <= 1.0]
                if not near:                    # else the stack's own cuts join it
                    via_array("Via1", x - wv / 2 + 0.05, ty - 0.095, x + wv / 2 - 0.05, ty + 0.095)
                elif abs(x - near[0]) > 0.4 + wv / 2 - 0.1:     # beside the stack's 0.8 um pad: widen the pad to it
                    box("Metal2", min(x - wv / 2, near[0] - 0.4), ty - 0.4, max(x + wv / 2, near[0] + 0.4), ty + 0.4)
                continue
            box("Metal2", x - wv / 2, min(y1, ty - 0.145), x + wv / 2, max(y2, ty + 0.145))
            via_array("Via2", x - wv / 2 + 0.05, ty - 0.095, x + wv / 2 - 0.05, ty + 0.095)
        for net, (ty, tw) in self.track.items():
            if net in span:
                lo, hi = span[net]
                box("Metal3", max(lo - 0.4, 0.0), ty - tw / 2, min(hi + 0.4, W), ty + tw / 2)
        for net, xs in to.items():
            for x in xs:
                if net == self.rail:
                    box("Metal1", min(x - 0.4, x1 + 0.16), self.rail_y - 0.42, max(x + 0.4, x2 - 0.16), self.rail_y + 0.42)
                    stack(x, self.rail_y, "Metal1", "Metal4")
                    reach(net, x, self.rail_y)
                elif 0.5 < x < W - 0.5:      # at the core's edge the track itself is the pin
                    ty, tw = self.track[net]
                    stack(x, ty, "Metal3", "Metal4", 0.7, max(0.19, tw - 0.1))
                    reach(net, x, ty)
        return self.track

    def x_end(self):
        return self.x - self.gap


def trunks():
    """Each net's Metal4 verticals: one per x, from its lowest to its highest point."""
    drawn = []
    for net, pts in CONN.items():
        for x in sorted({p[0] for p in pts}):
            ys = [p[1] for p in pts if p[0] == x]
            if len(ys) < 2:
                raise ValueError(f"{net} reaches x={x} at one point only: nothing joins it there")
            y1, y2 = min(ys), max(ys)
            for (n2, x2, a, b) in drawn:
                if n2 != net and abs(x2 - x) < 1.0 and not (y2 < a - 1 or y1 > b + 1):
                    raise ValueError(f"trunks of {net} and {n2} cross at x={x}")
            drawn.append((net, x, y1, y2))
            box("Metal4", x - 0.35, y1 - 0.35, x + 0.35, y2 + 0.35)


def pin(net, layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)


class Mim:
    """A cap_cmim at (x, y) (the MIM's corner); plates reached from the side of the core."""

    def __init__(self, dev, x, y):
        self.dev, self.x, self.y = dev, x, y
        self.cell = pcell(dev)
        insert(self.cell, x, y)
        self.w, self.l = dev.w, dev.l
        self.m5 = (x - 0.6, y - 0.6, x + self.w + 0.6, y + self.l + 0.6)

    def top(self, side, at):
        """The top plate (first terminal) out through TopMetal1 and TopVia1 to Metal4 beside the
        bottom plate; returns the Metal4 point (x, y)."""
        x, y, w, l = self.x, self.y, self.w, self.l
        if not 1.0 <= at <= (l if side in "LR" else w) - 1.0:
            raise ValueError(f"{self.dev.name}: a top-plate tap at {at} is off the plate")
        if side in "LR":
            yc = y + at
            xe = x - 2.5 if side == "L" else x + w + 2.5
            xi = x + 1.0 if side == "L" else x + w - 1.0
            box("TopMetal1", min(xe, xi), yc - 1.0, max(xe, xi), yc + 1.0)
            stack(xe, yc, "Metal4", "TopMetal1", 0.42, 0.42)
            reach(self.dev.nets[0], xe, yc)
            return xe, yc
        xc = x + at
        ye = y - 2.5 if side == "B" else y + l + 2.5
        yi = y + 1.0 if side == "B" else y + l - 1.0
        box("TopMetal1", xc - 1.0, min(ye, yi), xc + 1.0, max(ye, yi))
        stack(xc, ye, "Metal4", "TopMetal1", 0.42, 0.42)
        reach(self.dev.nets[0], xc, ye)
        return xc, ye


def interleave(groups, n):
    """Spread groups {key: count} over n slots as evenly as each group's share allows."""
    total = sum(groups.values())
    assert total == n, (total, n)
    placed = {k: 0 for k in groups}
    out = []
    for i in range(n):
        k = max(groups, key=lambda g: (groups[g] * (i + 1) / n - placed[g], groups[g]))
        placed[k] += 1
        out.append(k)
    return out


# ================================================================ floorplan
VSS_X, VDD_X = (1.2, W - 1.2), (2.6, W - 2.6)   # supply trunks at both sides


def rf_pin(net, x, y_from, width=2.0):
    """An RF pin: from a Metal3 track up to TopMetal1, then straight down to the core's bottom edge."""
    stack(x, y_from, "Metal3", "TopMetal1", 0.7, 0.2)
    box("TopMetal1", x - width / 2, 0.0, x + width / 2, y_from + 0.82)
    label("TopMetal1", net, x, 1.0)


def present(row, to):
    """The joins of `to` whose net has a terminal in the row (the rail always)."""
    return {k: v for k, v in to.items() if k == row.rail or any(e[0] == k for e in row.ends)}


def build():
    y_front = 9.0
    # ---- front: M1 with its replica copies (gate on both ends of every finger), M2 with its copies
    f = Row(8.0, y_front)
    m1r = take(r"Xbias\.XM1R\d+")
    for d in m1r[:2]:
        f.mos(d)
    x_m1 = f.mos(take(r"Xstage\.XM1")[0], both=True)
    for d in m1r[2:]:
        f.mos(d)
    f.skip(2.0)
    x_m2 = f.mos(take(r"Xstage\.XM2")[0])
    for d in take(r"Xbias\.XM2R\d+"):
        f.mos(d)
    x_f = f.x_end()
    T = {"g1": x_m1 - 3.0, "vb1": x_f + 2.0, "vcas": x_f + 3.2, "Xbias.d1r": x_f + 4.4,
         "Xbias.s2r": x_f + 5.6, "Xbias.s1r": x_f + 6.8}
    f.finish(below=["s1", "s2", "Xbias.s1r", "Xbias.s2r"], order=["d1", "dl", "g1"],
             wide={"s1": 1.0, "d1": 1.0, "s2": 1.0, "dl": 1.0},
             to={**{n: [T[n]] for n in T}, "vss": [VSS_X[0]], "dl": [x_f + 9.0]})
    rf_pin("s1", x_m1 + 4.0, f.track["s1"][0])
    rf_pin("d1", x_m1 + 9.0, f.track["d1"][0])
    rf_pin("s2", x_m2 + 4.0, f.track["s2"][0])
    rf_pin("dl", x_m2 + 11.0, f.track["dl"][0])

    # ---- buffer: source follower and its tail; Rsh from dl to vdd_rf, lying
    b = Row(x_f + 11.0, y_front)
    b.mos(take(r"Xbuf\.XMsf")[0])
    b.mos(take(r"Xbuf\.XMtail")[0])
    x_rsh = b.res(take(r"XRsh")[0], rot=1)
    x_b = b.x_end()
    T.update({"vbsf": x_f + 20.0, "Xbuf.so": x_f + 27.0, "vdd_rf": x_b + 5.6, "vdd_buf": x_b + 4.4, "vss_buf": x_b + 3.0, "dl_bank": x_f + 18.0})
    b.finish(order=["dl", "Xbuf.so", "vdd_rf", "vdd", "vbsf"], wide={"dl": 1.0, "Xbuf.so": 1.0, "vdd_rf": 1.0},
             to={"dl": [x_f + 9.0, T["dl_bank"]], "vbsf": [T["vbsf"]], "Xbuf.so": [T["Xbuf.so"]],
                 "vdd_rf": [T["vdd_rf"]], "vdd": [T["vdd_buf"]], "vss": [T["vss_buf"]]})
    rf_pin("vdd_rf", x_rsh + 1.0, b.track["vdd_rf"][0])

    # ---- bank switches in one row with dummies; bit 2 on the even slots, bit 1 at 2 and 6, bit 0 in the middle
    sw = {k: take(rf"Xbank\.XM{k}[a-d]") for k in range(3)}
    uc = {k: take(rf"Xbank\.XC{k}[a-d]") for k in range(3)}
    slots = [2, 1, 2, 0, 2, 1, 2]                 # bit of each slot: symmetric about bit 0's unit
    unit_w, sw_unit = uc[0][0].w, sw[0][0]
    sw_w = pcell(sw_unit).bbox().width() / 1000
    s = Row(x_b + 7.0, y_front, gap=max(1.4, unit_w + 0.87 - sw_w))   # unit caps' top plates 1.64 apart
    s.mos(dummy(sw_unit))
    cap_x, caps = [], []
    for k in slots:
        x = s.mos(sw[k].pop(0))
        cap_x.append(x + sw_w / 2)                # each unit cap over its switch
        caps.append(uc[k].pop(0))
    s.mos(dummy(sw_unit))
    x_s = s.x_end()
    gx = {k: x_s + 3.0 + 12.0 * k for k in range(3)}   # gate feed trunks, over the resistor row
    dx = {k: x_s + 3.0 + 12.0 * k + 1.2 for k in range(3)}
    s.finish(order=["Xbank.d2", "Xbank.d1", "Xbank.d0"],
             to={**{f"Xbank.d{k}": [cx for cx, c in zip(cap_x, caps) if c.nets[0] == f"Xbank.d{k}"] + [dx[k]] for k in range(3)},
                 **{f"Xbank.g{k}": [gx[k]] for k in range(3)}, "vss": [x_s + 1.0]})
    T["vss_bank"] = x_s + 1.0
    y_caps = s.y_top_edge + 3.2
    for cx, c in zip(cap_x, caps):
        Mim(c, cx - unit_w / 2, y_caps).top("B", unit_w / 2)
    bank_m5 = (cap_x[0] - unit_w / 2 - 0.6, y_caps - 0.6, cap_x[-1] + unit_w / 2 + 0.6, y_caps + unit_w + 0.6)
    box("Metal5", *bank_m5)
    # dl reaches the bank's bottom plates on Metal5, from a trunk over the buffer
    box("Metal5", T["dl_bank"] - 0.4, bank_m5[1], bank_m5[0], bank_m5[1] + 0.8)
    stack(T["dl_bank"], bank_m5[1] + 0.4, "Metal4", "Metal5")
    reach("dl", T["dl_bank"], bank_m5[1] + 0.4)

    # ---- bank pull-ups (four segments, zigzag) and gate feeds, upright, one bit after the other
    r = Row(x_s + 3.5, y_front, gap=0.9)
    for k in range(3):
        for seg, rot in zip("abcd", (0, 2, 0, 2)):
            r.res(take(rf"Xbank\.XRd{k}{seg}")[0], rot=rot)
        r.res(take(rf"Xbank\.XRg{k}")[0], rot=0)
    x_r = r.x_end()
    tf_x = {k: x_s + 3.0 + 12.0 * k + 2.4 for k in range(3)}
    r.finish(below=[f"Xbank.d{k}" for k in range(3)] + [f"Xbank.p{k}b" for k in range(3)] + ["vdd"] + [f"tf{k}" for k in range(3)],
             to={**{f"Xbank.d{k}": [dx[k]] for k in range(3)}, **{f"Xbank.g{k}": [gx[k]] for k in range(3)},
                 **{f"tf{k}": [tf_x[k]] for k in range(3)}, "vdd": [VDD_X[1]], "vss": [VSS_X[1]]})
    for k in range(3):
        reach(f"tf{k}", tf_x[k], 0.35)
        box("Metal4", tf_x[k] - 0.35, 0.0, tf_x[k] + 0.35, 0.7)
        label("Metal4", f"tf{k}", tf_x[k], 0.35)
    y_top_front = max(f.y_top_edge, b.y_top_edge, r.y_top_edge, y_caps + unit_w + 0.6)

    # ---- DAC: reference, fixed, bit and level-shift units in two rows of one array, dummies at both ends
    units = take(r"Xbias\.XN[RFBS][\d_]+")
    groups = {}
    for d in units:
        groups.setdefault(d.nets[0], []).append(d)
    n = len(units)
    seq = interleave({k: len(v) for k, v in groups.items()}, n)
    per_row = (n + 1) // 2
    y = y_top_front + 4.5
    dac_rows = []
    tx = {net: 150.0 + 1.1 * i for i, net in enumerate(["Xbias.ng"] + sorted(groups))}
    for half in (seq[:per_row], seq[per_row:][::-1]):
        row = Row(8.5, y, gap=1.2)     # as in the row beside: the longer row (35 units, 2 dummies) ends clear of it
        row.mos(dummy(units[0]))
        for net in half:
            row.mos(groups[net].pop(0))
        row.mos(dummy(units[0]))
        row.finish(order=["Xbias.ng"], to=present(row, {**{k: [v] for k, v in tx.items()}, "vss": [VSS_X[0], T["vss_buf"]]}))
        dac_rows.append(row)
        y = row.y_top_edge + 2.2
    # reference branch, DAC cascodes and switches, the vbsf diode and the vcas shunt beside the array
    a = Row(159.5, y_top_front + 4.5, gap=1.2)
    for pat in [r"Xbias\.XCR\d", r"Xbias\.XSR", r"Xbias\.XSF", r"Xbias\.XCD\d", r"Xbias\.XS\d", r"Xbias\.XNSF", r"Xbias\.XMSH"]:
        for d in take(pat):
            a.mos(d)
    TA = {"Xbias.pd": 190.0, "Xbias.nsf": 191.2, "Xbias.vcr": 192.4, "iref": 189.0}
    a.finish(to={**{k: [v] for k, v in tx.items()}, **{k: [v] for k, v in TA.items()}, "iref": [TA["iref"], W],
                 "vdd": [VDD_X[1]], "vss": [VSS_X[1], T["vss_bank"]], **{f"tb{k}": [W] for k in range(4)}})
    for net in ["iref", "tb0", "tb1", "tb2", "tb3"]:
        box("Metal3", W - 0.6, a.track[net][0] - 0.15, W, a.track[net][0] + 0.15)
        label("Metal3", net, W - 0.3, a.track[net][0])
    y = max(dac_rows[-1].y_top_edge, a.y_top_edge) + 2.6

    # ---- bias resistors, lying, in two rows
    T.update({"vdd_cdd": 24.0, "vbsf_csf": 140.0})     # trunks up to Cdd's and CSF's top plates
    q = Row(8.5, y, gap=1.4)
    q.res(take(r"XRb")[0], rot=1)
    q.res(take(r"Xbias\.XRLI")[0], rot=0)
    q.res(take(r"Xbias\.XRLS")[0], rot=2)
    q.res(take(r"Xbias\.XRR")[0], rot=1)
    q.res(take(r"Xbias\.XRSF")[0], rot=1)
    q.finish(below=["Xbias.s2r"], to={"g1": [T["g1"]], "vb1": [T["vb1"]], "Xbias.d1r": [T["Xbias.d1r"]],
                                       "Xbias.s2r": [T["Xbias.s2r"]], "Xbias.s1r": [T["Xbias.s1r"]],
                                       "iref": [TA["iref"]], "Xbias.ng": [tx["Xbias.ng"]],
                                       "Xbias.nsf": [TA["Xbias.nsf"]], "vbsf": [T["vbsf"], T["vbsf_csf"]], "vss": [VSS_X[0]]})
    q2 = Row(8.5, q.y_top_edge + 2.6, gap=1.4)
    q2.res(take(r"Xbias\.XRC")[0], rot=1)
    q2.mos(take(r"Xbias\.XD1")[0])
    q2.res(take(r"Xbias\.XRP")[0], rot=3)
    q2.finish(to={"Xbias.gsh": [tx["Xbias.gsh"]], "Xbias.vcr": [TA["Xbias.vcr"]], "vcas": [T["vcas"]],
                  "vdd": [VDD_X[1]], "vss": [VSS_X[0]]})
    y = q2.y_top_edge + 2.6

    # ---- PMOS mirror: 5 columns of slots in one NWell; the diode units in the middle, dummies in the corners
    pm = {"pd": take(r"Xbias\.XPD\d+"), "pr": take(r"Xbias\.XPR\d+"), "ps": take(r"Xbias\.XPS\d+")}
    pmos_unit = pm["pr"][0]
    cols, ndev = 5, len(sum(pm.values(), []))
    rows_n = (ndev + 1 + cols - 1) // cols           # at least one dummy
    cx, cy = (cols - 1) / 2, (rows_n - 1) / 2
    slots = [(i, j) for j in range(rows_n) for i in range(cols)]
    corners = [(0, 0), (cols - 1, rows_n - 1), (cols - 1, 0), (0, rows_n - 1)][:len(slots) - ndev]
    if len(corners) != len(slots) - ndev:
        raise ValueError(f"PMOS mirror: {len(slots) - ndev} free slots, more than the corners")
    grid = {p: None for p in corners}
    rest = [p for p in slots if p not in grid]
    centre = sorted(rest, key=lambda p: ((p[0] - cx) ** 2 + ((p[1] - cy) * 1.5) ** 2, p))[:len(pm["pd"])]
    for p, d in zip(centre, pm["pd"]):
        grid[p] = d
    others = [p for p in rest if p not in grid]
    seq = interleave({k: len(pm[k]) for k in ("pr", "ps")}, len(others))
    for p, k in zip(others, seq):
        grid[p] = pm[k].pop(0)
    y0 = y
    for j in range(rows_n):
        row = Row(8.5, y, rail="vdd")
        for i in range(cols):
            if (i, j) in grid:
                d = grid[(i, j)]
                row.mos(d if d else dummy(pmos_unit, "vdd"))
        row.finish(order=["Xbias.pd"], to=present(row, {"Xbias.pd": [TA["Xbias.pd"]], "vb1": [T["vb1"]], "Xbias.nsf": [TA["Xbias.nsf"]],
                                                        "vdd": [VDD_X[1], T["vdd_cdd"], T["vdd_buf"]]}))
        y = row.y_top_edge + 2.7       # the rail stacks clear the tracks below
    box("NWell", 8.5 - 3.2, y0 - 3.2, row.x_end() + 3.0, row.y_top_edge - 0.3)

    # ---- MIMs over the bias block: row A under the top edge, row B under it; Cfix over the bank
    big = {n: take(p)[0] for n, p in [("Cin", r"XCin"), ("Cdd", r"XCdd"), ("Cdrf", r"XCdrf"), ("CB1", r"Xbias\.XCB1"),
                                      ("CSF", r"Xbias\.XCSF"), ("CC", r"Xbias\.XCC"), ("Cout", r"Xbuf\.XCout"),
                                      ("Cfix", r"Xbank\.XCfix")]}
    ya = H - 0.6 - big["Cdrf"].l
    ya_small = H - 0.6 - big["Cdd"].l
    xa = {"Cdd": 1.5}
    xa["CB1"] = xa["Cdd"] + big["Cdd"].w + 2.2
    xa["Cdrf"] = xa["CB1"] + big["CB1"].w + 2.2
    xa["CSF"] = xa["Cdrf"] + big["Cdrf"].w + 2.2
    ma = {n: Mim(big[n], xa[n], ya_small if n != "Cdrf" else ya) for n in xa}
    ma["Cdd"].top("B", T["vdd_cdd"] - xa["Cdd"])
    ma["CB1"].top("B", T["vb1"] - xa["CB1"])
    ma["CSF"].top("B", T["vbsf_csf"] - xa["CSF"])
    ma["Cdrf"].top("B", T["vdd_rf"] - xa["Cdrf"])
    for n1, n2 in [("Cdd", "CB1"), ("CB1", "Cdrf"), ("Cdrf", "CSF")]:       # bottom plates, all vss, joined
        box("Metal5", ma[n1].m5[2], ya_small + 3.0, ma[n2].m5[0], ya_small + 6.0)
    stack(VSS_X[0], ya_small + 10.0, "Metal4", "Metal5")                     # under the plate's margin
    reach("vss", VSS_X[0], ya_small + 10.0)
    box("Metal5", ma["CSF"].m5[2], ya_small + 9.6, VSS_X[1] + 0.4, ya_small + 10.4)   # and out to the right trunk
    stack(VSS_X[1], ya_small + 10.0, "Metal4", "Metal5")
    reach("vss", VSS_X[1], ya_small + 10.0)
    yb = ya - 2.5 - 0.82 - 1.7 - 0.6 - big["Cin"].l            # under Cdrf's TopMetal1 pad
    xb = {"Cin": 1.5}
    xb["CC"] = xb["Cin"] + big["Cin"].w + 2.2
    xb["Cout"] = xb["CC"] + big["CC"].w + 2.2
    mb = {n: Mim(big[n], xb[n], yb) for n in xb}
    mb["Cin"].top("B", T["g1"] - xb["Cin"])
    mb["CC"].top("B", T["vcas"] - xb["CC"])
    mb["Cout"].top("B", T["Xbuf.so"] - xb["Cout"])
    x1, y1, x2, y2 = mb["CC"].m5                                               # CC's bottom plate up to row A's
    box("Metal5", x1 + 4.0, y2, x1 + 7.0, ya_small)
    pin("rfg", "Metal5", 0.0, yb + 10.0, mb["Cin"].m5[0] + 0.1, yb + 14.0)
    pin("rfout", "Metal5", mb["Cout"].m5[2] - 0.1, yb + 10.0, W, yb + 14.0)
    # Cfix: over the bank; its top plate comes down on TopMetal1 to a Metal5 tab of the bank's plates
    cf = big["Cfix"]
    xf = (bank_m5[0] + bank_m5[2]) / 2 - cf.w / 2
    yf = bank_m5[3] + 4.5
    Mim(cf, xf, yf)
    xt = xf + cf.w / 2
    box("Metal5", xt - 0.6, bank_m5[3] - 0.1, xt + 0.6, bank_m5[3] + 2.6)
    via_array("TopVia1", xt - 0.21, bank_m5[3] + 1.8, xt + 0.21, bank_m5[3] + 2.22)
    box("TopMetal1", xt - 1.0, bank_m5[3] + 1.18, xt + 1.0, yf + 1.0)
    yv = yf + cf.l - 2.0                      # its bottom plate to the vss trunk, clear of the rail stacks below
    box("Metal5", xf + cf.w + 0.5, yv - 0.5, VSS_X[1] + 0.4, yv + 0.5)
    stack(VSS_X[1], yv, "Metal4", "Metal5")
    reach("vss", VSS_X[1], yv)
    # supply pins at the bottom edge
    for net, x in (("vss", VSS_X[0]), ("vdd", VDD_X[1])):
        reach(net, x, 0.35)
        label("Metal4", net, x, 0.35)
    left = [d.name for d in DEVICES if d.name not in USED]
    if left:
        raise ValueError(f"devices not placed: {left}")
    return T


build()
trunks()
bb = top.dbbox()
if bb.left < 0 or bb.bottom < 0 or bb.right > W or bb.top > H:
    raise ValueError(f"the core {bb} is outside its {W} x {H} um budget")
os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
ly.write(os.path.join(ROOT, "build", "gds", "wisla_core.gds"))
print(f"build/gds/wisla_core.gds: {bb.width():.2f} x {bb.height():.2f} um, {len(USED)} devices of the netlist")
