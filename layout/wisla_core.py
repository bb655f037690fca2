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
rows, whose Metal1 is the row's vss or vdd rail). Bias devices: each source/drain strip takes Via1
on its end towards its net and a vertical Metal2 strip to a horizontal Metal3 track of its net,
or to the rail; Metal4 runs only vertically, joining a net's tracks, rails and MIM plates at one x
(`reach` and `trunks`).

RF devices (M1, M2, the follower and its tail; Row.rf) take no track: every strip carries Via1 and
Via2 arrays along its length, one terminal's strips run on Metal2/Metal3 into a bus above the
device and the other's into a bus below, each bus Metal2 to Metal5 with every level filled with
cuts (`tower`) and stacked up to TopMetal1/TopMetal2; the gate bars are fed from a tower column at
each side. The cascode M2 is two such halves of even finger counts, the upper mirrored over the
lower so that one drain bus between them takes every drain strip (`cascode`). The RF nets are named
lines of `build`, sized from the devices, so a resized device redraws its routes: s1, s2 and vdd
(the follower's drain bus) straight down on TopMetal1; d1 and the tank (dl) on TopMetal2; g1, vbsf
and so as TopMetal1 legs from the columns and busses into the MIMs above (Cin over M1, Cout over
the buffer, CSF over CC; vbsf with TopMetal2 over its leg), vcas as a TopMetal1 bar over M2's
columns with a leg into CC over M2; rfout on TopMetal1 up to the top edge; Cdrf at the right over Rsh. Ground: the front
rails strapped Metal1 to Metal5 with towers to TopMetal1 and a TopMetal2 strip along the bottom
edge, which widens into a plane under the bank; a column at the right edge, a plane over the bias
rows at the right, TopMetal2 over CC and three tied strips over the upper half, each part under
30 um wide (Slt.c); every vss plate reaches it through towers beside it. Pins of the RF nets are on
TopMetal1 or TopMetal2 at the core's edge (rfg on Metal5, the bottom plate of Cin, at the left edge).
The bias replica's copies (bias_dac) are drawn as M1 and M2 are, their busses on their resistors'
pads (`copy`, `join`).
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


def merged(devs):
    """The repeated unit instances DEVS (one net list, one size, single fingers) drawn as one PCell of
    as many fingers: the extraction gives one device a finger, as the netlist has, and LVS merges
    both sides' parallel units alike."""
    d0 = devs[0]
    for d in devs:
        if d.nets != d0.nets or (d.model, d.w, d.l, d.ng) != (d0.model, d0.w, d0.l, 1):
            raise ValueError(f"{d.name}: not a unit of {d0.name} (nets, size or fingers differ)")
    return Device(d0.name + f"..{len(devs)}", d0.model, d0.nets,
                  {"w": f"{round(d0.w * len(devs), 6)}u", "l": f"{d0.l}u", "ng": str(len(devs))})


def dummy(like, net="vss"):
    """A dummy of a unit's size with every terminal at NET (LVS drops it as shorted)."""
    return Device("dummy", like.model, [net] * 4, {"w": f"{like.w}u", "l": f"{like.l}u", "ng": str(like.ng)})


# ---------------------------------------------------------------- drawing
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell(TOP)
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopVia2": (133, 0), "TopMetal2": (134, 0), "NWell": (31, 0)}
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size, space, enclosure by the metal below, by the metal above (V1-V4, TV1, TV2 rules)
VIA_RULES = {"Via1": (0.19, 0.22, 0.05, 0.05), "Via2": (0.19, 0.22, 0.05, 0.05),
             "Via3": (0.19, 0.22, 0.05, 0.05), "Via4": (0.19, 0.22, 0.05, 0.05),
             "TopVia1": (0.42, 0.42, 0.1, 0.42), "TopVia2": (0.9, 1.06, 0.5, 0.5)}
ARRAY_SPACE = 0.29      # V1.b1, Vn.b1: Via1 to Via4 cuts in an array of more than 3 x 3
LEAST_W = {"TopMetal1": 1.64, "TopMetal2": 2.0}     # TM1.a, TM2.a
PIN_DT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
          "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via_array(layer, x1, y1, x2, y2):
    """As many cuts of LAYER as fit in the box (cut edges inside it); returns the count."""
    size, space = VIA_RULES[layer][:2]

    def fit(sp):
        return (max(1, int((x2 - x1 + sp + 1e-6) // (size + sp))), max(1, int((y2 - y1 + sp + 1e-6) // (size + sp))))
    nx, ny = fit(space)
    if layer.startswith("Via") and nx > 3 and ny > 3:
        space = ARRAY_SPACE
        nx, ny = fit(space)
    ox = round((x1 + x2 - nx * size - (nx - 1) * space) / 2 / 0.005) * 0.005   # on the 5 nm grid
    oy = round((y1 + y2 - ny * size - (ny - 1) * space) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = ox + i * (size + space), oy + j * (size + space)
            box(layer, x, y, x + size, y + size)
    return nx * ny


def tower(x1, y1, x2, y2, lo, hi):
    """Metal on every level from LO to HI over the box and every via level between it filled with
    cuts (the RF routes' via arrays, as wide as the track). Returns {via: cuts}."""
    a, b = METALS.index(lo), METALS.index(hi)
    for m in METALS[a:b + 1]:
        box(m, x1, y1, x2, y2)
    cuts = {}
    for cut in VIAS[a:b]:
        e = max(VIA_RULES[cut][2:])
        cuts[cut] = via_array(cut, x1 + e, y1 + e, x2 - e, y2 - e)
    return cuts


def stack(x, y, lo, hi, w=0.7, h=0.7):
    """A via stack centred at (x, y) from metal LO to metal HI; cuts fill a w x h area."""
    a, b = METALS.index(lo), METALS.index(hi)
    for i in range(a, b):
        cut = VIAS[i]
        size, space, enc_lo, enc_hi = VIA_RULES[cut]
        cw, ch = max(w, size), max(h, size)
        via_array(cut, x - cw / 2, y - ch / 2, x + cw / 2, y + ch / 2)
        for metal, enc in ((METALS[i], enc_lo), (METALS[i + 1], enc_hi)):
            least_m = LEAST_W.get(metal, 0.38)                   # TM1.a, TM2.a; Mn.d area 0.144 um^2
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


def terminals(cell):
    """A MOS PCell's source and drain strips (its Metal1 boxes from the bottom edge, taller than
    0.2 um) and its poly fingers, left to right as the PCell lists them."""
    return [b for b in cell_boxes(cell, "Metal1") if b[1] == 0 and b[3] > 0.2], cell_boxes(cell, "GatPoly")


def insert(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(um(x), um(y)))))


def drawn_into(cell, fn, *args, **kwargs):
    """FN's shapes and instances drawn into CELL instead of the top cell (a half that is then placed
    mirrored)."""
    global top
    saved, top = top, cell
    try:
        return fn(*args, **kwargs)
    finally:
        top = saved


# ---------------------------------------------------------------- rows and trunks
W, H = 200.0, 150.0          # the core's budget
CONN = {}       # net -> [(x, y)]: points on Metal4 that the net's vertical trunk at x joins
PITCH = 0.3     # space between Metal3 tracks
TRACK = 0.3     # a signal track's width


def reach(net, x, y):
    CONN.setdefault(net, []).append((round(x, 3), y))


GCOL = 2.1      # an RF device's gate column: two TopVia1 cuts across
BUS = 5.0       # an RF device's source/drain bus: ten Via2 to Via4 cuts, two TopVia2 cuts across


class Rf:
    """Where an RF device's strips, busses and gate columns were drawn."""

    def __init__(self, dev, x, y, w, fw, up, down, gate):
        self.dev, self.x, self.y, self.w, self.fw = dev, x, y, w, fw
        self.up, self.down, self.gate = up, down, gate
        self.cuts = {}


def bus(x1, y1, x2, y2, hi):
    """A source/drain bus: Metal2 to Metal5 over the device's width with every via level filled,
    and the layers up to HI inset 1.64 um at both ends (clear of the gate columns' TopMetal1)."""
    cuts = tower(x1, y1, x2, y2, "Metal2", hi if METALS.index(hi) < METALS.index("Metal5") else "Metal5")
    if METALS.index(hi) > METALS.index("Metal5"):
        cuts.update(tower(x1 + 1.39, y1, x2 - 1.39, y2, "Metal5", hi))
    return cuts


class Row:
    """Devices side by side, bottoms at y; each terminal reaches a Metal3 track of its net.

    Metal2 verticals carry every source/drain strip, gate and resistor pad to its track; tracks
    above the row are packed (nets whose spans do not overlap share a level); nets in `below`
    get tracks under the row, and the rail net (vss on a ptap1 strip, vdd on an ntap1 strip)
    is the tap strip's Metal1 under everything.
    """

    def __init__(self, x, y, rail="vss", gap=1.4, rail_w=1.0, ext=(2.5, 2.5), strapped=False):
        self.x0, self.y, self.x, self.gap, self.rail, self.rail_w = x, y, x, gap, rail, rail_w
        self.ext, self.strapped = ext, strapped      # the rail's reach beyond the row; a strap over it
        self.ends = []          # (net, x, y1, y2, "strip" or "pad"[, width of the Metal2 vertical])
        self.top_y = self.bot_y = y
        self.items = []
        self.pads = {}          # net -> pad box of a resistor terminal that its caller wires (res, own)

    def mos(self, dev, both=False):
        cell = pcell(dev)
        bb = cell.bbox()
        x = self.x - bb.left / 1000
        insert(cell, x, self.y)
        d, g, s = dev.nets[:3]
        strips, polys = terminals(cell)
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

    def rf(self, dev, up, cols="LR", both=False, short=False, gate="TopMetal1", top="TopMetal1", bottom="TopMetal1", full=False, bars=(0.64, 0.64),
           split=None, col_top=None, draw_cols=True, up_bus=True, down_h=BUS, dense=False, full_up=False):
        """An RF device: no track of the row. Every source/drain strip is carried up to Metal3 along
        its length (Via1 on the whole strip, Via2 on its half towards its bus); the strips of net UP
        run on Metal2 and Metal3 across the gate bar into a bus over the device's width above it,
        the other terminal's into a bus below (see `bus`). The gate bars (contacts on every finger
        end, under Metal1 as wide as the bar) are fed from a column at each side named in COLS, a tower from
        Metal1 to GATE over the height of both busses (SHORT: from the lower gate bar, so that the
        lower bus can leave sideways under the column). FULL: the lower bus's strips take Via2 and
        Metal3 on their whole length too (M1's sources: s1's budget), FULL_UP the upper bus's strips. BARS: the upper and lower gate
        bars' widths, 0.64 um (two rows of contacts a finger end) or 0.98 um (three). SPLIT (a fraction
        of the finger): the strips of net UP take Via1, Metal2 and Metal3 only over the part of their
        length above it, the other terminal's only below it, so that the two nets' Metal2 never run
        side by side over the channel (the tank's own capacitance; the current runs the rest of the
        way on the strip's Metal1). COL_TOP: the columns' top (default the upper bus's); DRAW_COLS
        False: the bars reach the columns' places but the columns are another device's (a mirrored
        half); UP_BUS False: the upper bus is another device's; DOWN_H: the lower bus's height (a
        BOTTOM under Metal5 leaves out the levels above it). DENSE: the bars' contacts at their least
        pitch along the whole bar, not one a finger (the follower's gate: dl). Returns an Rf record."""
        cell = pcell(dev)
        bb = cell.bbox()
        xl = self.x + 0.5
        x = xl + (GCOL + 0.25 if "L" in cols else 0.0) - bb.left / 1000
        y = self.y
        insert(cell, x, y)
        d, g, s = dev.nets[:3]
        strips, polys = terminals(cell)
        fw, w = strips[0][3], bb.right / 1000
        down = s if up == d else d
        bu, bd = bars
        yt = y + fw + 0.22 + bu + 0.25                 # the upper bus's bottom, over the gate bar
        yb = y - (0.22 + bd if both else 0.0) - 0.25    # the lower bus's top
        r = Rf(dev, x, y, w, fw, up, down, g)
        r.bus_x = (x + strips[0][0] - 0.065, x + strips[-1][2] + 0.065)
        r.up_box = (r.bus_x[0], yt, r.bus_x[1], yt + BUS)
        r.down_box = (r.bus_x[0], yb - down_h, r.bus_x[1], yb)
        for k, (x1, _, x2, _) in enumerate(strips):
            cx = x + (x1 + x2) / 2
            rising = (s if k % 2 == 0 else d) == up
            if split is not None:
                ys = y + round(split * fw / 0.005) * 0.005
                if rising:
                    box("Metal1", cx - 0.145, ys, cx + 0.145, y + fw)
                    via_array("Via1", cx - 0.095, ys + 0.06, cx + 0.095, y + fw - 0.06)
                    box("Metal2", cx - 0.145, ys, cx + 0.145, yt)
                    box("Metal3", cx - 0.145, ys, cx + 0.145, yt)
                    via_array("Via2", cx - 0.095, ys + 0.06, cx + 0.095, y + fw - 0.06)
                else:
                    box("Metal1", cx - 0.145, y, cx + 0.145, ys)
                    via_array("Via1", cx - 0.095, y + 0.06, cx + 0.095, ys - 0.06)
                    box("Metal2", cx - 0.145, yb, cx + 0.145, ys)
                    box("Metal3", cx - 0.145, yb, cx + 0.145, ys)
                    via_array("Via2", cx - 0.095, y + 0.06, cx + 0.095, ys - 0.06)
                continue
            box("Metal1", cx - 0.145, y, cx + 0.145, y + fw)
            via_array("Via1", cx - 0.095, y + 0.06, cx + 0.095, y + fw - 0.06)
            if rising:
                reach_down = 0.0 if full_up else 0.4 * fw
                box("Metal2", cx - 0.145, y, cx + 0.145, yt)
                box("Metal3", cx - 0.145, y + reach_down, cx + 0.145, yt)
                via_array("Via2", cx - 0.095, y + reach_down + (0.06 if full_up else 0.05), cx + 0.095, y + fw - 0.06)
            else:
                reach_up = fw if full else 0.6 * fw
                box("Metal2", cx - 0.145, yb, cx + 0.145, y + fw)
                box("Metal3", cx - 0.145, yb, cx + 0.145, y + reach_up)
                via_array("Via2", cx - 0.095, y + 0.06, cx + 0.095, y + reach_up - (0.06 if full else 0.05))
        # gate bars: poly BARS wide with two or three rows of contacts on every finger, Metal1 over them
        px1, px2 = x + polys[0][0], x + polys[-1][2]
        mx1 = xl if "L" in cols else px1 - 0.1
        mx2 = x + w + 0.25 + GCOL if "R" in cols else px2 + 0.1
        for ybar, bw in [(y + fw + 0.18, bu)] + ([(y - 0.18 - bd, bd)] if both else []):
            box("GatPoly", px1 - 0.1, ybar, px2 + 0.1, ybar + bw)
            if dense:                                  # contacts along the whole bar at their least pitch
                n = int((px2 - px1 + 0.06 + 0.18) / 0.34 + 1e-6)
                o = round(((px1 + px2) / 2 - (n * 0.16 + (n - 1) * 0.18) / 2) / 0.005) * 0.005
                centres = [o + 0.08 + 0.34 * i for i in range(n)]
            else:
                centres = [x + (x1 + x2) / 2 for (x1, _, x2, _) in polys]
            for c in centres:
                for dy in [0.07 + 0.34 * i for i in range(int((bw + 0.04) / 0.34 + 1e-6))]:
                    box("Cont", c - 0.08, ybar + dy, c + 0.08, ybar + dy + 0.16)
            lo = ybar + 0.04 if ybar > y else ybar - 0.04
            box("Metal1", mx1, lo, mx2, lo + bw)
        r.cols = []
        for side in cols:
            cx1 = xl if side == "L" else x + w + 0.25
            low = max(r.down_box[1], y - 0.86 - 0.25 - BUS)   # a wider lower bar: clear of the rails' TopMetal1
            col = (cx1, (y - 0.22 - bd if both else y) if short else low, cx1 + GCOL, r.up_box[3] if col_top is None else col_top)
            if draw_cols:
                r.cuts.setdefault("gate", []).append(tower(*col, "Metal1", gate))
            r.cols.append(col)
        if up_bus:
            r.cuts[up] = bus(*r.up_box, top)
        r.cuts[down] = bus(*r.down_box, bottom)
        self.top_y = max(self.top_y, r.up_box[3])
        self.bot_y = min(self.bot_y, r.down_box[1])
        self.items.append((dev, x, cell))
        self.x = (x + w + 0.25 + GCOL if "R" in cols else x + w) + 1.0 + self.gap
        return r

    def copy(self, dev, down, up=None, gate="L", bus_h=1.2):
        """A copy of an RF device in the bias replica (one PCell of its units, see `merged`), wired as
        the RF devices are: every strip of net DOWN carries Via1 and Via2 along its whole length on
        Metal2 and Metal3 into a bus under the device, and every strip of net UP likewise into a bus
        over the gate bar; the caller joins each bus to its resistor's pad (`join`). Strips of any
        other net reach their track as in `mos`. The gate bar on top is tapped at side GATE.
        Returns {net: bus box}."""
        cell = pcell(dev)
        bb = cell.bbox()
        x = self.x - bb.left / 1000
        insert(cell, x, self.y)
        d, g, s = dev.nets[:3]
        strips, polys = terminals(cell)
        fw, y = strips[0][3], self.y
        bx = (x + strips[0][0] - 0.065, x + strips[-1][2] + 0.065)
        busses = {down: (bx[0], y - 0.3 - bus_h, bx[1], y - 0.3)}
        if up:
            busses[up] = (bx[0], y + fw + 0.7, bx[1], y + fw + 0.7 + bus_h)
        for k, (x1, _, x2, _) in enumerate(strips):
            cx = x + (x1 + x2) / 2
            net = s if k % 2 == 0 else d
            if net not in busses:
                self.ends.append((net, cx, y, y + fw, "strip"))
                continue
            b = busses[net]
            lo, hi = min(b[1], y), max(b[3], y + fw)
            box("Metal1", cx - 0.145, y, cx + 0.145, y + fw)
            via_array("Via1", cx - 0.095, y + 0.06, cx + 0.095, y + fw - 0.06)
            box("Metal2", cx - 0.145, lo, cx + 0.145, hi)
            box("Metal3", cx - 0.145, lo, cx + 0.145, hi)
            via_array("Via2", cx - 0.095, y + 0.06, cx + 0.095, y + fw - 0.06)
        for b in busses.values():
            box("Metal2", *b)
            box("Metal3", *b)
            via_array("Via2", b[0] + 0.05, b[1] + 0.05, b[2] - 0.05, b[3] - 0.05)
        # the gate: poly bar with contacts on every finger over the strips, Metal1 bar, Via1 at side GATE
        px1, px2 = x + polys[0][0], x + polys[-1][2]
        xg = x - 0.6 if gate == "L" else x + bb.right / 1000 + 0.6
        yb = y + fw + 0.18
        box("GatPoly", px1 - 0.1, yb, px2 + 0.1, yb + 0.3)
        for (x1, _, x2, _) in polys:
            c1, c2 = x + x1, x + x2
            n = max(1, int((c2 - c1 - 0.14 + 0.18) // 0.34))
            o = (c1 + c2 - n * 0.16 - (n - 1) * 0.18) / 2
            for i in range(n):
                box("Cont", o + i * 0.34, yb + 0.07, o + i * 0.34 + 0.16, yb + 0.23)
        box("Metal1", min(xg - 0.145, px1 - 0.1), yb + 0.02, max(xg + 0.145, px2 + 0.1), yb + 0.28)
        via_array("Via1", xg - 0.095, yb + 0.055, xg + 0.095, yb + 0.245)
        self.ends.append((g, xg, yb + 0.02, yb + 0.28, "pad"))
        self.top_y = max([self.top_y, yb + 0.3] + [b[3] for b in busses.values()])
        self.bot_y = min([self.bot_y, y + bb.bottom / 1000] + [b[1] for b in busses.values()])
        self.items.append((dev, x, cell))
        self.x = max(x + bb.right / 1000, xg + 0.145 if gate == "R" else 0.0) + self.gap
        return busses

    def switch(self, dev, bus_h, tm1_w):
        """A bank switch whose drain (net d, the unit's switch-side plate) leaves on a bus, as the RF
        devices do: every drain strip carries Via1 and Via2 along its length on Metal2 and Metal3, and
        the bus, Metal2 to Metal5 with every via level filled and TopVia1 under a TopMetal1 box TM1_W um
        wide centred on it (which the unit's plate comes down onto), lies over the device's upper part
        and its gate bar (no Via1 on the sources or the bar there) and reaches BUS_H um over the bar:
        the drain strips' cuts go straight up into it; their Metal1 runs on SW_DRAIN_EXT um under the
        diffusion, 0.24 um clear of the rail's strap, for more Via1 (each drain strip's own diffusion
        contacts and Via1 are most of the unit's route). The sources take Via1 on their lower 1.2 um
        only, to the rail as in `mos`; the gate its track (its Metal2 rises beside the bus); the bus
        joins the drain's track above it (the pull-up). Returns (bus box, TopMetal1 box)."""
        cell = pcell(dev)
        bb = cell.bbox()
        x = self.x - bb.left / 1000
        insert(cell, x, self.y)
        d, g, s = dev.nets[:3]
        strips, polys = terminals(cell)
        fw, y = strips[0][3], self.y
        yb = y + fw + 0.18                               # the gate bar
        bus = (x + strips[0][0] - 0.065, y + 1.2 + 0.25, x + strips[-1][2] + 0.065, yb + 0.28 + 0.25 + bus_h)
        for k, (x1, _, x2, _) in enumerate(strips):
            cx = x + (x1 + x2) / 2
            if (s if k % 2 == 0 else d) != d:
                self.ends.append((s, cx, y, y + fw, "strip"))
                continue
            yd = y - SW_DRAIN_EXT                        # the strip's Metal1 on below the diffusion: more Via1
            box("Metal1", cx - 0.145, yd, cx + 0.145, y + fw)
            via_array("Via1", cx - 0.095, yd + 0.05, cx + 0.095, y + fw - 0.06)
            box("Metal2", cx - 0.145, yd, cx + 0.145, bus[1])
            box("Metal3", cx - 0.145, yd, cx + 0.145, bus[1])
            via_array("Via2", cx - 0.095, yd + 0.05, cx + 0.095, bus[1] - 0.25)     # clear of the bus's own Via2
        tower(*bus, "Metal2", "Metal5")
        cx = (bus[0] + bus[2]) / 2
        tm1 = (cx - tm1_w / 2, bus[1], cx + tm1_w / 2, bus[3])
        box("TopMetal1", *tm1)
        via_array("TopVia1", tm1[0] + 0.42, tm1[1] + 0.42, tm1[2] - 0.42, tm1[3] - 0.42)
        self.ends.append((d, cx, bus[1], bus[3], "pad"))
        # the gate: poly bar with contacts on every finger, Metal1 bar, Via1 at its left
        px1, px2 = x + polys[0][0], x + polys[-1][2]
        xg = x - 0.6
        box("GatPoly", px1 - 0.1, yb, px2 + 0.1, yb + 0.3)
        for (x1, _, x2, _) in polys:
            c1, c2 = x + x1, x + x2
            n = max(1, int((c2 - c1 - 0.14 + 0.18) // 0.34))
            o = (c1 + c2 - n * 0.16 - (n - 1) * 0.18) / 2
            for i in range(n):
                box("Cont", o + i * 0.34, yb + 0.07, o + i * 0.34 + 0.16, yb + 0.23)
        box("Metal1", xg - 0.145, yb + 0.02, px2 + 0.1, yb + 0.28)
        via_array("Via1", xg - 0.095, yb + 0.055, xg + 0.095, yb + 0.245)
        self.ends.append((g, xg, yb + 0.02, yb + 0.28, "pad"))
        self.top_y = max(self.top_y, bus[3])
        self.bot_y = min(self.bot_y, y + bb.bottom / 1000)
        self.items.append((dev, x, cell))
        self.x = x + bb.right / 1000 + self.gap
        return bus, tm1

    def res(self, dev, rot=0, own=()):
        """A resistor, turned ROT quarter turns (0: first terminal at the bottom, 2: at the top,
        1 and 3: lying, terminals at the sides). The pads of the nets in OWN take no track: the
        caller wires them (their boxes in self.pads)."""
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
            if net in own:
                self.pads[net] = (x1, y1, x2, y2)
                continue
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
        x1, x2 = self.x0 - self.ext[0], self.x - self.gap + self.ext[1]
        self.rail_y = None
        if tap:
            kind = "ntap1" if self.rail == "vdd" else "ptap1"
            rw = self.rail_w
            self.rail_y = rail_top - rw / 2
            cell = ly.create_cell(kind, "SG13_dev", {"w": f"{round(x2 - x1, 3)}u", "l": f"{rw}u"})
            insert(cell, x1, rail_top - rw)
            box("Metal1", x1 + 0.16, rail_top - rw + 0.08, x2 - 0.16, rail_top - 0.08)
            self.rail_box = (x1 + 0.16, rail_top - rw + 0.08, x2 - 0.16, rail_top - 0.08)
            self.y_bot_edge = rail_top - rw - (0.24 if kind == "ntap1" else 0.03)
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
                if self.strapped:               # the strap's Metal2 takes it
                    continue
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
                    if not self.strapped:                 # else the strap's own cuts join it to Metal4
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
        p = cell_boxes(self.cell, "TopMetal1")[0]
        self.tm1 = (x + p[0], y + p[1], x + p[2], y + p[3])      # the top plate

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


def tm_pin(net, layer, x1, y1, x2, y2, at):
    """A pin on TopMetal1 or TopMetal2 at the core's edge: the route's own width, labelled at AT."""
    box(layer, x1, y1, x2, y2)
    label(layer, net, *at)


def present(row, to):
    """The joins of `to` whose net has a terminal in the row (the rail always)."""
    return {k: v for k, v in to.items() if k == row.rail or any(e[0] == k for e in row.ends)}


def leg(layer, x1, x2, y1, y2):
    """A vertical TopMetal route of the width x1..x2."""
    box(layer, x1, min(y1, y2), x2, max(y1, y2))


def join(bus, pad):
    """A replica copy's bus joined to its resistor's pad on Metal2 and Metal3: the bus runs on to the
    pad's far end, and a plate over the pad's width reaches from the bus to the pad, Via2 all over it."""
    py1, py2 = min(bus[1], pad[1]), max(bus[3], pad[3])
    for m in ("Metal2", "Metal3"):
        box(m, min(bus[0], pad[0]), bus[1], max(bus[2], pad[2]), bus[3])
        box(m, pad[0], py1, pad[2], py2)
    via_array("Via2", pad[0] + 0.05, py1 + 0.05, pad[2] - 0.05, py2 - 0.05)


def cut_out(lo, hi, holes):
    """The parts of lo..hi outside the (a, b) holes."""
    parts, x = [], lo
    for a, b in sorted(holes):
        if b <= x or a >= hi:
            continue
        if a > x:
            parts.append((x, a))
        x = max(x, b)
    if x < hi:
        parts.append((x, hi))
    return parts


SPLIT = 0.4             # M2's strips: sources' cuts on the lower 40% of the finger, drains' on the upper 60%
S2_STRAP = 2.0          # the cascode's s2 strap at its left: the upper half's source bus down to the lower's


def cascode(row, dev):
    """The cascode M2 as two Row.rf halves of even finger counts (sources at both ends of each, every
    drain strip shared by two fingers), the upper half mirrored over the lower so that both put their
    drain strips into one bus between them: the tank's only Metal2 to Metal5 wiring (a bus of each
    half's own would double its capacitance to the sources and the gates). Strips split along the
    finger: drains take Via1 to Metal3 on the upper part of their length, sources on the lower, so
    that no dl Metal2 runs beside an s2 one over the channel (SPLIT: 0.4 of the finger, the drains' side
    the longer: the tank's route).
    The lower half's gate columns (from its device's bottom, so that its source bus runs on under
    them) rise past the upper half's gate bar to a TopMetal1 bar that joins their tops 1.64 um over
    the drain bus's TopMetal1: vcas's leg into CC's plate leaves that bar (see build). The upper
    half's source bus is Metal2 and Metal3 only (vcas's Metal4 trunk and CC's Metal5 pass over it)
    and reaches the lower's bus on a strap at the left, Metal2 and Metal3 over its whole height and
    Metal4 and Metal5 up to the columns' top. Returns (the lower half's Rf record, whose up_box is
    the drain bus and down_box the s2 bus; the vcas bar's box)."""
    if dev.ng % 2:
        raise ValueError(f"{dev.name}: {dev.ng} fingers; the mirrored halves need an even count")
    fw_unit = dev.w / dev.ng
    n_low = 2 * ((dev.ng + 3) // 4)          # the larger half below, both even
    halves = [Device(f"{dev.name}.{k}", dev.model, dev.nets, {"w": f"{round(fw_unit * n, 6)}u", "l": f"{dev.l}u", "ng": str(n)})
              for k, n in (("a", n_low), ("b", dev.ng - n_low))]
    if halves[1].ng < 2:
        raise ValueError(f"{dev.name}: {dev.ng} fingers do not make two halves")
    strap_x = row.x
    row.x += S2_STRAP + 0.25 - 0.5                  # the left column 0.25 um right of the strap
    x0, y = row.x, row.y
    fw = terminals(pcell(halves[0]))[0][0][3]
    bar = 0.64
    yt = y + fw + 0.22 + bar + 0.25                 # the drain bus's bottom (Row.rf)
    yc = round((yt + BUS / 2) / 0.005) * 0.005      # the mirror line: the drain bus's middle
    vbar = (yt + BUS + 1.64, yt + BUS + 1.64 + 1.75)    # vcas's bar: TM1.b over the bus's TopMetal1, TM1.a wide
    low = row.rf(halves[0], up="dl", short=True, gate="TopMetal1", top="TopMetal2", bottom="TopMetal1", split=SPLIT,
                 col_top=vbar[1])
    sub = ly.create_cell("wisla_m2_upper")
    up = drawn_into(sub, Row(x0, y).rf, halves[1], up="dl", short=True, gate="TopMetal1", draw_cols=False, up_bus=False,
                    bottom="Metal3", split=SPLIT, down_h=3.0)
    top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(0, True, 0, um(2 * yc))))

    def mirror(b):
        return (b[0], 2 * yc - b[3], b[2], 2 * yc - b[1])
    ub = mirror(up.down_box)                        # the upper half's s2 bus
    # the upper half's gate bar (Metal1 over the bar, Row.rf's) on to the lower's right column
    ybar = y + fw + 0.18 + 0.04
    ux2 = up.x + up.w + 0.25
    if ux2 < low.cols[1][0]:
        box("Metal1", ux2 - 0.5, 2 * yc - ybar - bar, low.cols[1][2], 2 * yc - ybar)
    # s2: the strap at the left, the lower bus on under the left column into it, the upper bus over it
    sx1, sx2 = strap_x, strap_x + S2_STRAP
    tower(sx1, low.down_box[1], sx2, vbar[1], "Metal2", "Metal5")       # each part's cuts its own (no two arrays overlap)
    tower(sx1, vbar[1], sx2, ub[3], "Metal2", "Metal3")
    tower(sx2, low.down_box[1], low.down_box[0], low.down_box[3], "Metal2", "Metal5")
    tower(sx2, ub[1], ub[0], ub[3], "Metal2", "Metal3")
    # dl: TopMetal1 under the tank's strap over the lower half too, down to 1.64 um over the s2 bus's
    # TopMetal1, with TopVia2 over it all (about 1 fF more on dl, over the lower half's sources and gate
    # bar; the strap's current comes down nearer the pin)
    ext = (low.up_box[0] + 1.39, low.down_box[3] + 1.64, low.up_box[2] - 1.39, low.up_box[1])
    box("TopMetal1", *ext)
    box("TopMetal2", *ext)
    via_array("TopVia2", ext[0] + 0.5, ext[1] + 0.5, ext[2] - 0.5, ext[3] - 0.56)     # 1.06 um from the bus's own
    # vcas: the columns' tops joined on TopMetal1
    vb = (low.cols[0][0], vbar[0], low.cols[1][2], vbar[1])
    box("TopMetal1", *vb)
    return low, vb


Y_FRONT = 6.5 + BUS     # the front row's devices; its rails lie under the source busses, above y = 0.3
VSS_EDGE = 5.0          # the TopMetal2 ground straps along the core's left and right edges (TM2.bR: not wider)
VSS_PIN_X = 140.0       # the vss pin on the bottom plane under the bank (of 100, 118 and 140 um, the least worst ground)
RSH_TOWER = (8.0, 3.0)  # Rsh's dl tower: how far it reaches left and right of the pad under the landing
MSF_COL_EXT = 2.0       # the follower's right gate column widened on Metal1 to Metal4 (its vdd trunk moved right as far)
MSF_COL_SPACE = 0.24    # the widened columns (wider than 0.39 um) to the trunks beside them: Mn.e's 0.24 um, not
                        # the plain 0.21 (the rules bench read -0.03 um of margin on Metal4 at 0.21)
SW_DRAIN_EXT = 0.7      # a bank switch's drain strips' Metal1 under the diffusion (the rail's strap is 0.96 um under it)
LAND_H = 6.0            # the bank's landing: three rows of TopVia2 under the tank's TopMetal2
VSS_STRIP = 5.0         # the TopMetal2 ground strip along the bottom edge (not wider than 5 um: TM2.bR)
TV_TOP = 3.7            # the rail towers' TopMetal1 and TopMetal2 end 1.64 um under the busses' TopMetal1


def build():
    y_front = Y_FRONT
    T = {"vb1": 2.4, "vcas": 3.6}   # trunks at the left edge
    # ---- front: M1 (gate on both ends of every finger) and the cascode M2, both drawn by Row.rf:
    # sources into a bus below (s1, s2: pins straight down on TopMetal1), drains into a bus above
    # (d1 on TopMetal2 to its pin; dl into the tank's strap). M2 is two halves of even finger counts
    # (`cascode`), the upper one mirrored over the lower, so that one drain bus between them takes
    # every drain strip. The replica's copies stand in the bias row beside their resistors (XRLI,
    # XRLS), so that the copies' own routes stay short against what they copy; M1's and M2's gate
    # columns stand between them and their neighbours.
    f = Row(8.0, y_front, ext=(2.5, 1.3), strapped=True)
    m1r, m2r = take(r"Xbias\.XM1R\d+"), take(r"Xbias\.XM2R\d+")
    m1 = f.rf(take(r"Xstage\.XM1")[0], up="d1", both=True, gate="TopMetal1", top="TopMetal2", full=True, bars=(0.98, 0.64))
    m2, m2_vcas = cascode(f, take(r"Xstage\.XM2")[0])
    x_f = f.x_end()
    vcas_x = (m2.cols[1][0] + m2.cols[1][2]) / 2       # M2's gate rises on a Metal4 trunk here to the
    reach("vcas", vcas_x, m2.cols[1][3] - 0.4)         # bias row's vcas track (its copies' gates)
    T["vcas_m2"] = vcas_x
    f.finish(to={"vss": [VSS_X[0]]})
    pins = {}
    for net, dev in (("s1", m1), ("s2", m2)):
        x1, x2 = dev.down_box[0] + 1.39, dev.down_box[2] - 1.39
        tm_pin(net, "TopMetal1", x1, 0.0, x2, dev.down_box[3], ((x1 + x2) / 2, 1.0))
        pins[net] = ("TopMetal1", x1, x2)
    # d1: from M1's drain bus on TopMetal2 over its right gate column, down to the edge beside M1
    d1x = m1.cols[1][2] + 1.0
    box("TopMetal2", m1.up_box[0] + 1.39, m1.up_box[1], d1x + 4.0, m1.up_box[3])
    tm_pin("d1", "TopMetal2", d1x, 0.0, d1x + 4.0, m1.up_box[3], (d1x + 2.0, 1.0))
    pins["d1"] = ("TopMetal2", d1x, d1x + 4.0)

    # ---- buffer: the tail (gate column on its left: vbsf rises between CC and Cout), then the follower
    # (gate columns both sides on TopMetal2: the tank's strap). Their so busses above go up to Cout.
    b = Row(x_f + 2.0, y_front, ext=(0.2, 2.5), strapped=True)
    mt = b.rf(take(r"Xbuf\.XMtail")[0], up="Xbuf.so", cols="L", both=True, gate="TopMetal1", top="TopMetal1", bottom="Metal5",
              bars=(0.98, 0.98), dense=True)
    x_vss_buf = mt.up_box[2] + 0.25 + 0.35              # the buffer's vss trunk (Metal4) close by the tail's busses
    msf = b.rf(take(r"Xbuf\.XMsf")[0], up="Xbuf.so", both=True, short=True, gate="TopMetal2", top="TopMetal1", bottom="TopMetal1",
               bars=(0.98, 0.98), dense=True, full=True, full_up=True)
    x_vdd_buf = msf.cols[1][2] + 0.8 + MSF_COL_EXT
    # the follower's gate columns widened on Metal5, TopMetal1 and TopMetal2 into the free room beside
    # them (the tail's busses left, the bank's first switch right; the vss and vdd trunks on Metal4 under
    # them): one TopVia2 cut across a 2.1 um column read 0.31 ohm a column of route_tank_msf's 0.55
    # and on Metal1 to Metal4 as far as the trunks beside them (the vss trunk close by the tail, the vdd
    # trunk MSF_COL_EXT um further right)
    for (cx1, cy1, cx2, cy2), (ex1, ex2), (lx1, lx2) in (
            (msf.cols[0], (mt.up_box[2] + 0.3, msf.cols[0][0]), (x_vss_buf + 0.35 + MSF_COL_SPACE, msf.cols[0][0])),
            (msf.cols[1], (msf.cols[1][2], msf.cols[1][2] + 5.3), (msf.cols[1][2], x_vdd_buf - 0.35 - MSF_COL_SPACE))):
        left = ex1 < cx1                               # the arrays keep their own space from the column's
        for m in ("Metal5", "TopMetal1", "TopMetal2"):
            box(m, ex1, cy1, ex2, cy2)
        for m in ("Metal1", "Metal2", "Metal3", "Metal4"):
            box(m, lx1, cy1, lx2, cy2)
        for cut, enc, gap in (("Via1", 0.05, 0.29), ("Via2", 0.05, 0.29), ("Via3", 0.05, 0.29), ("Via4", 0.05, 0.29),
                              ("TopVia1", 0.42, 0.42), ("TopVia2", 0.5, 0.56)):
            e1, e2 = (lx1, lx2) if cut.startswith("Via") else (ex1, ex2)
            a1, a2 = e1 + enc + (0 if left else gap), e2 - enc - (gap if left else 0)
            if a2 - a1 >= VIA_RULES[cut][0]:
                via_array(cut, a1, cy1 + enc, a2, cy2 - enc)
    # vdd: the follower's drain bus (under it) is the RF feed, stacked to TopMetal1 and straight down to
    # the vdd pin at the edge (as s1 and s2); the bias's vdd leaves it on the trunk right of it
    x1, x2 = msf.down_box[0] + 1.39, msf.down_box[2] - 1.39
    tm_pin("vdd", "TopMetal1", x1, 0.0, x2, msf.down_box[3], ((x1 + x2) / 2, 1.0))
    pins["vdd"] = ("TopMetal1", x1, x2)
    # the follower's drains (vdd bus below it) reach a vdd trunk right of its gate column
    for m in METALS[1:4]:
        box(m, msf.down_box[2] - 0.5, msf.down_box[1], x_vdd_buf + 0.6, msf.down_box[3])
    reach("vdd", x_vdd_buf, (msf.down_box[1] + msf.down_box[3]) / 2)
    b.x = x_vdd_buf - 1.5 + b.gap                  # the rail ends short of the bank row's
    T.update({"vdd_buf": x_vdd_buf, "vss_buf": x_vss_buf, "g1": (m1.cols[0][0] + m1.cols[0][2]) / 2,
              "vbsf": (mt.cols[0][0] + mt.cols[0][2]) / 2})
    b.finish(to={"vss": [x_vss_buf]})
    # the tail's sources: its vss bus down into the rail
    for m in METALS[1:5]:
        box(m, mt.down_box[0], b.rail_box[3] - 0.2, mt.down_box[2], mt.down_box[1] + 0.1)

    # ---- bank switches in one row with dummies; bit 2 on the even slots, bit 1 at 2 and 6, bit 0 in the middle
    sw = {k: take(rf"Xbank\.XM{k}[a-d]") for k in range(3)}
    uc = {k: take(rf"Xbank\.XC{k}[a-d]") for k in range(3)}
    slots = [2, 1, 2, 0, 2, 1, 2]                 # bit of each slot: symmetric about bit 0's unit
    unit_w, sw_unit = uc[0][0].w, sw[0][0]
    sw_w = pcell(sw_unit).bbox().width() / 1000
    # the row sits lower than the front row so that its rail lies with theirs, under the ground strip;
    # the units' Metal5 plate starts 0.6 um right of Cout's (placed over the tail, below)
    gap = max(1.1, unit_w + 0.87 - sw_w)     # 1.1: a gate's Via1 pad 0.21 um clear of the neighbour's drain bus
    cout_w = next(d for d in DEVICES if d.name == "Xbuf.XCout").w
    cout_m5 = mt.cols[0][2] + 1.64 - 0.46 + cout_w + 0.6      # Cout's bottom plate's right edge (Mim)
    s = Row(max(x_vdd_buf + 1.8, cout_m5 + 1.2 - 1.5 * sw_w - gap + unit_w / 2), b.rail_box[3] + 0.08 + 0.88,
            gap=gap, ext=(0.3, 0.5), strapped=True)
    # each switch's drain bus (`switch`) is its unit's landing: the unit's plate comes straight down on
    # TopMetal1 as wide as the plate onto the bus's TopVia1 array (TM1.b between neighbours)
    s.mos(dummy(sw_unit))
    cap_x, caps, sw_tm1 = [], [], []
    unit_tm1 = unit_w - 2 * 0.46                  # the unit's top plate (cmim PCell: 0.46 um inside the MIM)
    for k in slots:
        sbus, stm1 = s.switch(sw[k].pop(0), 3.0, min(sw_w + 0.13, sw_w + gap - 1.64 - 0.02))
        cap_x.append((sbus[0] + sbus[2]) / 2)     # each unit cap over its switch
        caps.append(uc[k].pop(0))
        sw_tm1.append(stm1)
    s.mos(dummy(sw_unit))
    x_s = s.x_end()
    gx = {k: x_s + 3.0 + 12.0 * k for k in range(3)}   # gate feed trunks, over the resistor row
    dx = {k: x_s + 3.0 + 12.0 * k + 1.2 for k in range(3)}
    s.finish(order=["Xbank.d2", "Xbank.d1", "Xbank.d0"],
             to={**{f"Xbank.d{k}": [dx[k]] for k in range(3)},
                 **{f"Xbank.g{k}": [gx[k]] for k in range(3)}, "vss": [x_s + 1.0]})
    T["vss_bank"] = x_s + 1.0
    y_caps = s.y_top_edge + 1.2                   # the bank's Metal5 plate (dl) 0.6 um over the tracks
    units = [Mim(c, cx - unit_w / 2, y_caps) for cx, c in zip(cap_x, caps)]
    for u, stm1 in zip(units, sw_tm1):
        x1, x2 = max(u.tm1[0], stm1[0]), min(u.tm1[2], stm1[2])
        if x2 - x1 < LEAST_W["TopMetal1"]:
            raise ValueError(f"{u.dev.name}: its plate meets its switch's bus over {x2 - x1:.2f} um only")
        leg("TopMetal1", x1, x2, stm1[1], u.tm1[1] + 1.0)
    # the units' bottom plates (dl) on one Metal5 plate, which grows upwards into the tank's landing:
    # TopVia1 over its width under TopMetal1, 1.64 um over the units' plates
    unit_tm1_top = max(u.tm1[3] for u in units)
    land = (cap_x[0] - unit_w / 2 - 0.6, unit_tm1_top + 1.64, cap_x[-1] + unit_w / 2 + 0.6, unit_tm1_top + 1.64 + LAND_H)
    bank_m5 = (land[0], y_caps - 0.6, land[2], land[3])
    box("Metal5", *bank_m5)
    # the tank's strap (TopMetal2): from M2's drain bus over the buffer (the follower's gate columns) to a
    # riser over the bank's first dummy, up to the landing; the dl pin drops from it between M2 and the tail
    # (nearer M2's 150 fingers than the follower's gate; 0.239 ohm to M2's drains with it between tail
    # and follower).
    # Over M2 it covers the lower half down to y_band too (TopMetal2 far over the device and the s2
    # bus's TopMetal1 edge: about 2 fF; the drain bus's own 5 um of TopMetal2 alone read 0.11 ohm of
    # route_tank_m2's 0.25)
    y_band = VSS_STRIP + 5.0          # 5 um over the ground strip (TM2.bR: the strap is wider than 5 um)
    # The riser spans from the follower's right gate column (dl's own TopMetal2) to the bank's first
    # unit; the landing's TopMetal1 stays 1.64 um clear of Cout's top plate (placed over the tail, below)
    riser = (msf.cols[1][0], s.x0 + 0.2 + min(4.0, cap_x[0] - unit_w / 2 - 1.0 - s.x0))
    cout_tm1 = cout_m5 - 0.6 - 0.46               # Cout's top plate's right edge (cmim: 0.46 um inside)
    box("TopMetal2", m2.up_box[0] + 1.39, y_band, riser[1], m2.up_box[3])
    box("TopMetal2", riser[0], y_band, riser[1], land[3])
    box("TopMetal2", riser[0], land[1], land[2] - 1.0, land[3])
    tower(max(riser[1], cout_tm1) + 1.64, land[1], land[2] - 1.0, land[3], "Metal5", "TopMetal2")
    dlx = (m2.cols[1][2] + mt.cols[0][0]) / 2 - 4.0
    pins["dl"] = ("TopMetal2", dlx, dlx + 8.0)
    layer, x1, x2 = pins["dl"]
    tm_pin("dl", layer, x1, 0.0, x2, y_band + 1.0, ((x1 + x2) / 2, 1.0))

    # ---- bank pull-ups (four segments, zigzag) and gate feeds, upright, one bit after the other
    r = Row(x_s + 3.5, 9.5, gap=0.9, strapped=True)   # its rail over the ground strip
    for k in range(3):
        for seg, rot in zip("abcd", (0, 2, 0, 2)):
            r.res(take(rf"Xbank\.XRd{k}{seg}")[0], rot=rot)
        r.res(take(rf"Xbank\.XRg{k}")[0], rot=0)
    tf_x = {k: x_s + 3.0 + 12.0 * k + 2.4 for k in range(3)}
    r.finish(below=[f"Xbank.d{k}" for k in range(3)] + [f"Xbank.p{k}b" for k in range(3)] + ["vdd"] + [f"tf{k}" for k in range(3)],
             to={**{f"Xbank.d{k}": [dx[k]] for k in range(3)}, **{f"Xbank.g{k}": [gx[k]] for k in range(3)},
                 **{f"tf{k}": [tf_x[k]] for k in range(3)}, "vdd": [VDD_X[1]], "vss": [VSS_X[1]]})
    for k in range(3):
        reach(f"tf{k}", tf_x[k], 0.35)
        box("Metal4", tf_x[k] - 0.35, 0.0, tf_x[k] + 0.35, 0.7)
        label("Metal4", f"tf{k}", tf_x[k], 0.35)

    # ---- Rsh, upright under the bank's landing near its right end, under Cdrf: its dl end (the lower
    # pad) on a Metal1 to Metal4 tower under the landing, whose Via4 go up into the bank's Metal5 plate
    # (dl); its vdd_rf end (the upper pad) over the landing, on a tower to TopMetal1 from which a
    # TopMetal1 leg as wide as the tower rises into Cdrf's plate (band 2, below). The units' MIMs keep
    # no via under them (the dl tower starts 0.6 um over their tops).
    rsh = take(r"XRsh")[0]
    cell = pcell(rsh)
    (pl1, pb1, pr1, pt1), (pl2, pb2, pr2, pt2) = sorted(cell_boxes(cell, "Metal1"), key=lambda p: p[1])
    x_r = land[2] - 1.0 - RSH_TOWER[1] - pr1         # the dl tower ends 1 um inside the landing's right end
    y_r = land[1] + 0.5 - pb1                        # the dl pad 0.5 um over the landing's bottom
    insert(cell, x_r, y_r)
    dl_pad = (x_r + pl1, y_r + pb1, x_r + pr1, y_r + pt1)
    rf_pad = (x_r + pl2, y_r + pb2, x_r + pr2, y_r + pt2)
    rsh_dl = (dl_pad[0] - RSH_TOWER[0], max(u.m5[3] for u in units), dl_pad[2] + RSH_TOWER[1], dl_pad[3] + 2.0)
    # vdd_rf: Metal1 to Metal4 from over the dl tower, Metal5 and TopMetal1 (clear of the landing's) 3 um
    # wider each side, as the leg into Cdrf (0.18 ohm of route_tank_vdd_rf at 8 um)
    rsh_rf = (rf_pad[0] - 5.0, land[3] + 0.6, rf_pad[2] + 5.0, rf_pad[3] + 3.0)     # M5.f: 0.6 um from the landing
    tower(*rsh_dl, "Metal1", "Metal5")
    tower(rf_pad[0] - 2.0, rsh_dl[3] + 0.3, rf_pad[2] + 2.0, rsh_rf[3], "Metal1", "Metal4")
    tower(rf_pad[0] - 2.0, rsh_rf[1], rf_pad[2] + 2.0, rsh_rf[3], "Metal4", "Metal5")
    box("Metal5", *rsh_rf)
    tower(rsh_rf[0], land[3] + 1.64, rsh_rf[2], rsh_rf[3], "Metal5", "TopMetal1")

    # ---- ground: each front rail strapped Metal1 to Metal5 over its length, with towers to the
    # TopMetal2 strip along the bottom edge wherever no pin or Metal4 trunk crosses
    no_m4 = [(x - 0.6, x + 0.6) for x in list(tf_x.values()) + [VDD_X[1]]]
    no_tm1 = [(x1 - 1.64, x2 + 1.64) for layer, x1, x2 in pins.values() if layer == "TopMetal1"]
    no_tm2 = [(x1 - 2.0, x2 + 2.0) for layer, x1, x2 in pins.values() if layer == "TopMetal2"]
    straps = []
    rows = sorted((f, b, s, r), key=lambda row: row.rail_box[0])
    for row in rows:                               # rails that meet share one strap; the ends reach the edges
        x1, _, x2, y2 = row.rail_box
        x1 = 0.3 if row is rows[0] else x1
        x2 = W - 0.3 if row is rows[-1] else x2
        box("Metal1", x1, 0.3, x2, y2)
        if straps and x1 < straps[-1][1] + 1.0:
            straps[-1] = (straps[-1][0], x2, min(y2, straps[-1][2]))
        else:
            straps.append((x1, x2, y2))
    for x1, x2, y2 in straps:
        tower(x1, 0.3, x2, y2, "Metal1", "Metal3")
        box("Metal5", x1, 0.3, x2, y2)
        for a1, a2 in cut_out(x1, x2, no_m4):
            if a2 - a1 > 0.8:
                tower(a1, 0.3, a2, y2, "Metal3", "Metal5")
    sx1, sx2 = straps[0][0], straps[-1][1]
    box("Metal5", sx1, 0.3, sx2, TV_TOP)                   # Metal5 over the gaps between the rails
    tied = [(0.0, VSS_EDGE), (W - VSS_EDGE, W), (riser[1] + 2.0, W)]   # the edge straps and the plane under the bank
    for c1, c2 in cut_out(sx1, sx2, no_tm1):          # TopMetal1 on under the TopMetal2 pins too
        if c2 - c1 >= 2.0:
            tower(c1, 0.3, c2, TV_TOP, "Metal5", "TopMetal1")
            for t1, t2 in cut_out(c1, c2, no_tm2):
                if t2 - t1 >= 2.0:
                    tower(t1, 0.3, t2, TV_TOP, "TopMetal1", "TopMetal2")
                    tied.append((t1, t2))
    for c1, c2 in cut_out(0.0, W, no_tm2):           # a piece that no tower or strap reaches would float: none
        if any(a < c2 and b > c1 for a, b in tied):
            box("TopMetal2", c1, 0.0, c2, VSS_STRIP)
    # right of the tank's riser, under the landing (5 um clear of it: TM2.bR), the strip widens into a
    # plane over the bank and its pull-ups, which a column at the right edge joins to the upper ground
    box("TopMetal2", riser[1] + 2.0, 0.0, W, land[1] - 5.0)
    label("TopMetal2", "vss", VSS_PIN_X, 2.5)
    y_top_front = max(f.y_top_edge, b.y_top_edge, r.y_top_edge, land[3], rsh_rf[3])
    front = {"f": f, "m1": m1, "m2": m2, "mt": mt, "msf": msf, "units": units, "land": land, "s": s}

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
    x_cb1, x_cdd = 1.2, 42.0             # row A: CB1 at the left edge (its tap on the vb1 trunk), then Cdd
    T["vdd_cdd"] = x_cdd + 18.0          # the vdd trunk up to Cdd's top plate
    # The replica (bias_dac): its copies of M2 and M1 each one PCell of their units, wired as M1 and
    # M2 are (every strip on Via1 and Via2 along its length into a bus), each bus joined straight onto
    # its resistor's pad over the pad's width: M2's copy's sources under it to XRLI's lower pad (s2r),
    # M1's copy's drains over it to XRLI's upper pad (d1r) and its sources under it to XRLS's lower
    # pad (s1r). XRLS's upper pad (vss) rises on a Metal2 to Metal4 plate to a tower into the
    # TopMetal2 ground over it (below, after the MIMs), right of the vdd trunk of the buffer.
    # The copy's level shift follows XRLS at the row's end: XRLV (d2r to vb1) and its sink XMLV (vb1,
    # on the shunt's gate gsh) side by side, so that the sink's current I_s runs on vb1's track only
    # between their two terminals and not past the taps that sense vb1 (M1's copy's gates, Rb). XCLV
    # (d2r to vb1, 0.5 pF) stands over the row at the left edge: its bottom plate (vb1) on vb1's trunk
    # at the plate's left edge, as CB1's is, its top plate (d2r) down a TopMetal1 stub to a trunk of
    # its own onto d2r's track; no current but XCLV's runs on that stretch of d2r's track.
    q = Row(8.5, y, gap=1.6)
    q.res(take(r"XRb")[0], rot=1)
    q.res(take(r"Xbias\.XRR")[0], rot=1)
    q.res(take(r"Xbias\.XRSF")[0], rot=1)
    m2c = q.copy(merged(m2r), down="Xbias.s2r", gate="L")
    # The feed (575 uA from the PMOS mirror) comes down its own trunk (still named vb1_feed) onto the
    # track over the M2 copy's drains (d2r); vb1, the diode connection, is XRLV's other end, so no feed
    # current runs along the track between the taps that sense vb1 (M1's copy's gates and Rb, M1's
    # gate): a shared stretch of track carrying the feed offset M1's gate from its copy's (about 20 ohm
    # of 0.3 um track, 11 mV: +9% core current)
    T["vb1_feed"] = round((m2c["Xbias.s2r"][0] + m2c["Xbias.s2r"][2]) / 2, 2)
    q.res(take(r"Xbias\.XRLI")[0], rot=0, own=("Xbias.s2r", "Xbias.d1r"))
    m1c = q.copy(merged(m1r), down="Xbias.s1r", up="Xbias.d1r", gate="R")
    q.skip(max(0.0, T["vdd_buf"] + 0.35 + 0.6 - q.x))      # XRLS's return plate clear of that trunk
    q.res(take(r"Xbias\.XRLS")[0], rot=0, own=("Xbias.s1r", "vss"))
    q.res(take(r"Xbias\.XRLV")[0], rot=1)
    q.mos(take(r"Xbias\.XMLV")[0])
    join(m2c["Xbias.s2r"], q.pads["Xbias.s2r"])
    join(m1c["Xbias.d1r"], q.pads["Xbias.d1r"])
    join(m1c["Xbias.s1r"], q.pads["Xbias.s1r"])
    T["d2r_clv"] = T["vb1"] + 12.6                                   # XCLV's top-plate trunk (d2r)
    q.finish(to={"g1": [T["g1"]], "vb1": [T["vb1"]], "Xbias.d2r": [T["vb1_feed"], T["d2r_clv"]],
                 "vcas": [T["vcas"], T["vcas_m2"]], "iref": [TA["iref"]], "Xbias.ng": [tx["Xbias.ng"]],
                 "Xbias.gsh": [tx["Xbias.gsh"]], "Xbias.nsf": [TA["Xbias.nsf"]], "vbsf": [T["vbsf"]],
                 "vss": [VSS_X[0]]})
    clv = Mim(take(r"Xbias\.XCLV")[0], T["vb1"], q.y_top_edge + 3.0)
    clv.top("B", T["d2r_clv"] - T["vb1"])                           # down to its trunk, over the tracks
    stack(T["vb1"], clv.y + 9.0, "Metal4", "Metal5")                # its bottom plate on vb1's trunk
    reach("vb1", T["vb1"], clv.y + 9.0)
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
        row.finish(order=["Xbias.pd"], to=present(row, {"Xbias.pd": [TA["Xbias.pd"]], "Xbias.d2r": [T["vb1_feed"]], "Xbias.nsf": [TA["Xbias.nsf"]],
                                                        "vdd": [VDD_X[1], T["vdd_cdd"], T["vdd_buf"]]}))
        y = row.y_top_edge + 2.7       # the rail stacks clear the tracks below
    box("NWell", 8.5 - 3.2, y0 - 3.2, row.x_end() + 3.0, row.y_top_edge - 0.3)

    # ---- MIMs. Band 1, over the bias rows, each RF capacitor over its device: Cin over M1 (g1 rises
    # from M1's gate columns into its top plate), CC over M2 (vcas likewise), Cout over the buffer (so
    # from both so busses); vbsf rises between CC and Cout into CSF (band 2, over CC). Over the bank:
    # its units, the landing, Cfix (its top plate down onto the landing), Rsh, Cdrf. Row A under the
    # top edge: CB1 and Cdd. Every vss plate reaches the TopMetal2 ground over band 2 and row A.
    big = {n: take(p)[0] for n, p in [("Cin", r"XCin"), ("Cdd", r"XCdd"), ("Cdrf", r"XCdrf"), ("CB1", r"Xbias\.XCB1"),
                                      ("CSF", r"Xbias\.XCSF"), ("CC", r"Xbias\.XCC"), ("Cout", r"Xbuf\.XCout"),
                                      ("Cfix", r"Xbank\.XCfix")]}

    def covers(cap, x1, x2, what):
        if not (cap.tm1[0] <= x1 and x2 <= cap.tm1[2]):
            raise ValueError(f"{cap.dev.name}'s top plate does not cover {what} ({x1:.2f}..{x2:.2f})")

    def clear(x_left_edge, x_right_edge, what, space=1.64):
        if x_right_edge - x_left_edge < space - 1e-6:
            raise ValueError(f"{what}: {x_right_edge - x_left_edge:.2f} um, under {space}")

    y_b1 = max(f.y_top_edge, b.y_top_edge - 0.34) + 3.4     # the tail's upper bar, 0.34 um wider, takes that from the 3.4 um gap
    cin = Mim(big["Cin"], 1.5, y_b1)
    cc = Mim(big["CC"], cin.m5[2] + 1.2, y_b1)
    cout = Mim(big["Cout"], mt.cols[0][2] + 1.64 - (cin.tm1[0] - cin.x), y_b1)
    clear(cc.tm1[2], mt.cols[0][0], "CC's top plate to the vbsf column")
    clear(cout.m5[2], land[0], "Cout's to the bank's Metal5", 0.6)
    for col in m1.cols:                             # g1: a leg from each gate column into the plate
        covers(cin, col[0], col[2], m1.dev.name + "'s gate column")
        leg("TopMetal1", col[0], col[2], col[3], cin.tm1[1] + 1.0)
    # vcas: from the bar over M2's columns into CC's plate, as wide as the two overlap
    vx1, vx2 = max(cc.tm1[0], m2_vcas[0]), min(cc.tm1[2], m2_vcas[2])
    if vx2 - vx1 < 10.0:
        raise ValueError(f"{cc.dev.name}'s top plate meets M2's vcas bar over {vx2 - vx1:.2f} um only")
    leg("TopMetal1", vx1, vx2, m2_vcas[1], cc.tm1[1] + 1.0)
    for dev in (mt, msf):                           # so: a leg from each so bus into Cout's plate
        x1, x2 = dev.up_box[0] + 1.39, dev.up_box[2] - 1.39
        covers(cout, x1, x2, dev.dev.name + "'s so bus")
        leg("TopMetal1", x1, x2, dev.up_box[3], cout.tm1[1] + 1.0)
    stack(T["g1"], y_b1 - 2.2, "Metal4", "TopMetal1", 0.42, 0.42)     # g1 down to Rb's trunk
    reach("g1", T["g1"], y_b1 - 2.2)
    # rfout: Cout's bottom plate grows over its top edge into a tower to TopMetal2, which rises to the top edge
    ro = (cout.x + 6.0, cout.x + 18.0)
    ro_y = cout.tm1[3] + 1.64
    box("Metal5", ro[0], cout.m5[3] - 0.1, ro[1], ro_y + 2.6)
    tower(ro[0], ro_y, ro[1], ro_y + 2.6, "Metal5", "TopMetal1")
    tm_pin("rfout", "TopMetal1", ro[0], ro_y, ro[1], H, ((ro[0] + ro[1]) / 2, H - 1.0))
    pin("rfg", "Metal5", 0.0, y_b1 + 10.0, cin.m5[0] + 0.1, y_b1 + 14.0)
    # band 2: CSF over CC, its plate over the vbsf leg; CC's and CSF's vss plates joined by a Metal5 bridge
    y_b2 = y_b1 + 40.5
    csf = Mim(big["CSF"], mt.cols[0][2] + 0.3 - (cin.tm1[2] - cin.x), y_b2)
    covers(csf, mt.cols[0][0], mt.cols[0][2], "the vbsf leg")
    box("Metal5", csf.m5[0] - 4.0, csf.m5[1], csf.m5[0] + 0.1, csf.m5[3])     # its vss plate left into a tower
    tower(csf.m5[0] - 4.0, csf.m5[1] + 1.5, csf.tm1[0] - 1.64, csf.m5[3], "Metal5", "TopMetal2")
    leg("TopMetal1", cc.tm1[2] + 1.64, mt.cols[0][2], mt.cols[0][3], csf.tm1[1] + 1.0)      # as wide as CC's plate leaves it
    # through band 1 the leg is TopMetal1 and TopMetal2 on a TopVia2 column (2 um clear of the tank's
    # strap below, of CC's ground to its left and of the upper ground above)
    tower(mt.cols[0][0], m2.up_box[3] + 2.1, mt.cols[0][2], cc.tm1[3] + 1.64 - 2.0, "TopMetal1", "TopMetal2")
    y_drop = (cc.m5[3] + y_b2 - 0.6) / 2             # vbsf down to RSF's track, between CC's and CSF's plates
    stack(T["vbsf"], y_drop, "Metal4", "TopMetal1", 0.42, 0.42)
    reach("vbsf", T["vbsf"], y_drop)
    bx1, bx2 = max(cc.m5[0], csf.m5[0]), min(cc.m5[2], csf.m5[2])
    box("Metal5", bx1, cc.m5[3] - 0.1, bx2, csf.m5[1] + 0.1)
    tower(bx1, cc.tm1[3] + 1.64, min(bx2, cc.tm1[2]), csf.tm1[1] - 1.64, "Metal5", "TopMetal2")     # TM1.b from the vbsf leg
    y_plane = cc.tm1[3] + 1.64
    # the replica's return: XRLS's vss pad under a Metal2 to Metal4 plate (Via1 to Via3 over it all) up
    # to a tower into the TopMetal2 ground, as wide as the pad
    px1, py1, px2, py2 = q.pads["vss"]
    for m in ("Metal2", "Metal3"):
        box(m, px1, py1, px2, q.top_y)
    box("Metal4", px1, py1, px2, max(y_plane + 2.6, q.top_y))
    via_array("Via2", px1 + 0.05, py1 + 0.05, px2 - 0.05, q.top_y - 0.05)
    via_array("Via3", px1 + 0.05, py1 + 0.05, px2 - 0.05, q.top_y - 0.05)
    tower(px1, y_plane, px2, y_plane + 2.6, "Metal4", "TopMetal2")
    # Cdrf in band 2 at the right edge, over Rsh's vdd_rf leg, its plate out to the vdd_rf pin on the right edge.
    # The ground over the bias rows at the right: the right column and the upper ground in one plane,
    # clear of Cout's top plate, 5 um over the landing's and Rsh's TopMetal2 (TM2.bR)
    # (5 um under the upper ground, TM2.bR, with ties 10 um wide: no part of it wider than 30 um, Slt.c)
    box("TopMetal2", cout.m5[2] + 2.0, max(land[3], rsh_dl[3]) + 5.0, W, y_plane - 5.0)
    for xt in (130.0, 160.0):                      # the right one 5 um clear of the right column
        box("TopMetal2", xt - 5.0, y_plane - 5.0, xt + 5.0, y_plane)
    # Cfix over the landing's left end, left of Rsh's vdd_rf tower: its top plate (dl) down a TopMetal1
    # leg as wide as the plate onto the landing's TopMetal1; its vss plate (Metal5) grows right to 1.64 um
    # short of Rsh's vdd_rf tower and up over its top edge, each into a tower to the TopMetal2 ground
    # over it (which starts 5 um over the landing's TopMetal2, TM2.bR)
    y_gnd = max(land[3], rsh_dl[3]) + 5.0
    cfix = Mim(big["Cfix"], land[0] + 2.0, land[3] + 1.2)
    clear(cout.tm1[2], cfix.tm1[0], "Cout's top plate to Cfix's")
    cf_r = rsh_rf[0] - 1.64                         # TM1.b from Rsh's vdd_rf tower
    clear(cfix.tm1[2], cf_r, "Cfix's top plate to Rsh's vdd_rf tower", 1.64 + 2.0)
    box("TopMetal1", cfix.tm1[0], land[1], cfix.tm1[2], cfix.tm1[1] + 1.0)
    box("Metal5", cfix.m5[2] - 0.1, cfix.m5[1], cf_r, cfix.m5[3])
    cf_t = max(cfix.m5[3] + 3.0, cfix.tm1[3] + 1.64 + 2.6)
    tower(cfix.tm1[2] + 1.64, y_gnd, cf_r, cf_t, "Metal5", "TopMetal2")      # up to the top (no notch)
    box("Metal5", cfix.m5[0], cfix.m5[3] - 0.1, cf_r, cf_t)
    x_a = cfix.tm1[2] + 1.64                        # the tower over the ground; the one over the plate
    tower(cfix.m5[0], cfix.tm1[3] + 1.64, x_a - 1.2, cf_t, "Metal5", "TopMetal2")   # stops its cuts short of it
    for m in ("Metal5", "TopMetal1", "TopMetal2"):  # (TV1.b, TV2.b) and its metals join it
        box(m, x_a - 1.3, cfix.tm1[3] + 1.64, x_a + 0.1, cf_t)
    cdrf = Mim(big["Cdrf"], W - VSS_EDGE - 1.6 - big["Cdrf"].w, y_b2)
    covers(cdrf, rsh_rf[0], rsh_rf[2], "Rsh's vdd_rf end")
    box("TopMetal1", rsh_rf[0], land[3] + 1.64, rsh_rf[2], cdrf.tm1[1] + 1.0)        # vdd_rf end into Cdrf's plate
    ym = (cdrf.tm1[1] + cdrf.tm1[3]) / 2
    tm_pin("vdd_rf", "TopMetal1", cdrf.tm1[2] - 1.0, ym - 5.0, W, ym + 5.0, (W - 1.0, ym))
    # row A: CB1 and Cdd under the top edge; a tower between them and one right of Cdd
    ya = H - 0.6 - big["Cdd"].l
    cb1 = Mim(big["CB1"], x_cb1, ya)
    cdd = Mim(big["Cdd"], x_cdd, ya)
    cb1.top("B", T["vb1"] - x_cb1)
    cdd.top("B", T["vdd_cdd"] - x_cdd)
    box("Metal5", cb1.m5[2] - 0.1, cb1.m5[1], cdd.m5[0] + 0.1, cb1.m5[3])
    tower(cb1.tm1[2] + 1.64, ya, cdd.tm1[0] - 1.64, ya + big["Cdd"].l, "Metal5", "TopMetal2")
    box("Metal5", cdd.m5[2] - 0.1, cdd.m5[1], cdd.m5[2] + 3.0, cdd.m5[3])
    tower(cdd.tm1[2] + 1.64, cdd.m5[1], cdd.m5[2] + 3.0, cdd.m5[3], "Metal5", "TopMetal2")
    stack(VSS_X[0], ya + 10.0, "Metal4", "Metal5")                      # under CB1's plate's margin
    reach("vss", VSS_X[0], ya + 10.0)
    # the TopMetal2 ground: three strips over band 2 and row A (no slits needed under 30 um; 5 um apart and
    # 5 um clear of rfout: TM2.bR), joined by straps along both side edges down to the strip along the bottom edge
    n = 3
    hs = int((H - y_plane - 5.0 * (n - 1)) / n / 0.01) * 0.01       # on the grid; the last one ends at H
    for k in range(n):
        box("TopMetal2", 0.0, y_plane + k * (hs + 5.0), W, H if k == n - 1 else y_plane + k * (hs + 5.0) + hs)
        if k:                                       # ties 10 um wide across each gap, every 40 um
            for xt in (20.0, 60.0, 100.0, 140.0, 180.0):
                box("TopMetal2", xt - 5.0, y_plane + k * (hs + 5.0) - 5.0, xt + 5.0, y_plane + k * (hs + 5.0))
    # band 1: TopMetal2 ground over CC (vcas's decoupling) from the upper ground down to 2 um over the
    # tank's strap, clear of the vbsf leg; and at the right, over the bank and the bias rows, a column
    # right of Rsh's dl tower from the upper ground down to the plane along the bottom edge
    xm = (cc.m5[0] + mt.cols[0][0] - 2.0) / 2                 # two halves, 2 um apart: under 30 um wide (Slt.c)
    box("TopMetal2", cc.m5[0], m2.up_box[3] + 2.1, xm - 1.0, y_plane)
    box("TopMetal2", xm + 1.0, m2.up_box[3] + 2.1, mt.cols[0][0] - 2.0, y_plane)
    box("TopMetal2", max(land[2] - 1.0 + 5.0, W - 29.5), land[1] - 5.0, W, y_plane)    # under 30 um wide (Slt.c)
    # Cdrf's vss plate grows left into a tower to the ground over it
    box("Metal5", cdrf.m5[0] - 4.0, cdrf.m5[1], cdrf.m5[0] + 0.1, cdrf.m5[3])
    tower(cdrf.m5[0] - 4.0, cdrf.m5[1], cdrf.tm1[0] - 1.64, cdrf.m5[3] - 1.0, "Metal5", "TopMetal2")
    # Cdrf's vss plate grows over its top edge into a tower; where that ends in a gap between the
    # ground strips, it grows on into the strip above (TM2.bR)
    ct = cdrf.m5[3] + 3.0
    for k in range(n - 1):
        g1, g2 = y_plane + k * (hs + 5.0) + hs, y_plane + (k + 1) * (hs + 5.0)
        if g1 - 2.0 < ct < g2 + 2.5:
            ct = g2 + 2.5
    box("Metal5", cdrf.m5[0], cdrf.m5[3] - 0.1, cdrf.m5[2], ct)
    tower(cdrf.m5[0], cdrf.tm1[3] + 1.64, cdrf.m5[2], ct, "Metal5", "TopMetal1")
    tower(cdrf.m5[0], ct - 2.5, cdrf.m5[2], ct, "TopMetal1", "TopMetal2")
    box("TopMetal2", cdrf.m5[2] - 0.1, ct - 2.5, W, ct)       # into the right edge's strap
    box("TopMetal2", 0.0, 0.0, VSS_EDGE, H)
    box("TopMetal2", W - VSS_EDGE, 0.0, W, H)
    # supply pins at the bottom edge
    reach("vss", VSS_X[0], 0.35)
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
