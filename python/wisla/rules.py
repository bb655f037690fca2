"""Two of the kit's layout rules, measured on a drawn layout: LU.b and the wide-metal spaces.

The specification asks for these two measured by the project as well as by the kit's DRC deck,
each as a margin that a row can judge. Layer numbers come from the kit's own KLayout rule deck
(its layer definitions, read at run time from $PDK_ROOT); the required figures are the
specification's, typed in below. The kit's deck names the same rules:

  LU.b   latch-up table 7.2: no part of N+ Activ in the substrate (PWell) farther than 20 um
         from a pSD substrate tie.
  M1.e   Metal1 table 5.16: 0.22 um beside a line wider than 0.3 um over a run above 1 um.
  Mn.e   Metaln table 5.17 (Metal2 to Metal5): 0.24 um beside a line wider than 0.39 um,
         run above 1 um.
  M1.f, Mn.f   0.6 um beside a line wider than 10 um, run above 10 um (Metal1 to Metal5).
  TM2.bR TopMetal2 table 5.25 (a recommended rule in the kit): 5 um beside a line wider than
         5 um, run above 50 um.

Where the specification and the kit's deck differ in a detail, this follows the specification
(each place says so): LU.b holds for every part of an N+ area at the Euclidean distance, and
TM2.bR for all TopMetal2. Spaces are measured unshielded (every facing pair counts).

All work is on flattened, merged klayout.db Regions in the layout's database units.
"""

import json
import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from .errors import MeasureError


class LayoutError(MeasureError):
    """A layout file or its top cell is missing or unreadable, or a rule cannot be measured."""


# ---- the specification's figures (um) ----

LU_B_MAX_UM = 20.0          # every part of N+ outside a well within 20 um of a substrate tie
LU_B_TOL_UM = 0.005         # bisection stops when the bracket is this narrow
LU_B_MAX_STEPS = 64         # a bound on the bisection's steps (about 20 are needed)
CIRCLE_VERTICES = 256       # the disc of the Euclidean distance; inscribed, so the measured
                            # distance errs high by at most d * (1/cos(pi/256) - 1) = 0.0015 um at 20 um
CAP_EXTRA_UM = 5.0          # a wide edge's neighbours are searched up to required space + 5 um


@dataclass(frozen=True)
class WideRule:
    """A space beside wide metal: `space_um` wherever a part of a line is wider than
    `width_um` and faces another shape of the same layer over a parallel run above `run_um`."""
    name: str               # the figures' prefix
    kit_rules: str          # the kit deck's names of the same rule
    layers: tuple           # the kit deck's layer variables
    width_um: float
    run_um: float
    space_um: float

    @property
    def cap_um(self):
        return self.space_um + CAP_EXTRA_UM


METAL1_TO_5 = ("metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw")

WIDE_RULES = (
    WideRule("m1", "M1.e", ("metal1_drw",), 0.3, 1.0, 0.22),
    WideRule("m2to5", "M2.e to M5.e (Mn.e)", METAL1_TO_5[1:], 0.39, 1.0, 0.24),
    WideRule("wide10", "M1.f, M2.f to M5.f (Mn.f)", METAL1_TO_5, 10.0, 10.0, 0.6),
    # The kit's TM2.bR sizes only TopMetal2 outside the inductor marker (IND) and runs only in
    # its recommended mode; the specification names all TopMetal2, which is followed here.
    WideRule("tm2", "TM2.bR", ("topmetal2_drw",), 5.0, 50.0, 5.0),
)

# The kit deck's layer variables that these rules read (drawing datatypes only, as in the deck:
# fillers and pins are not metal for M1.e, Mn.e, Mn.f and TM2.bR).
KIT_LAYERS = ("activ_drw", "psd_drw", "nsd_block", "nwell_drw", "pwell_block", "digisub_drw", "gatpoly_drw") \
    + METAL1_TO_5 + ("topmetal2_drw",)


# ---- the kit's layer numbers ----

def deck_dir(pdk_root=None):
    """The kit's KLayout DRC rule decks."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set: the kit's layer numbers cannot be read")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    if not path.is_dir():
        raise LayoutError(f"{path} does not exist: PDK_ROOT holds no ihp-sg13g2 KLayout deck")
    return path


@lru_cache(maxsize=None)
def kit_layers(pdk_root=None):
    """{deck variable: (layer, datatype)} for KIT_LAYERS, read from the kit deck's layer
    definitions (lines such as `metal1_drw = get_polygons(8, 0)`)."""
    path = deck_dir(pdk_root) / "layers_def.drc"
    try:
        text = path.read_text()
    except OSError as exc:
        raise LayoutError(f"cannot read the kit's layer definitions {path}: {exc}") from None
    found = {}
    for name, layer, datatype in re.findall(r"(?m)^\s*(\w+)\s*=\s*get_polygons\(\s*(\d+)\s*,\s*(\d+)\s*\)",
                                            text):
        pair = (int(layer), int(datatype))
        if found.setdefault(name, pair) != pair:
            raise LayoutError(f"{path} defines {name} twice, as {found[name]} and {pair}")
    missing = [name for name in KIT_LAYERS if name not in found]
    if missing:
        raise LayoutError(f"{path} defines no " + ", ".join(missing))
    return {name: found[name] for name in KIT_LAYERS}


@lru_cache(maxsize=None)
def kit_rule_values(pdk_root=None):
    """The kit's own values of these rules, from its default rule table (for a test that
    compares them with the specification's; the measurement uses the specification's)."""
    path = deck_dir(pdk_root) / "sg13g2_tech_default.json"
    try:
        table = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise LayoutError(f"cannot read the kit's rule table {path}: {exc}") from None
    rules = table.get("drc_rules", table)
    keys = ["LU_b", "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr",
            "Mn_e", "Mn_e_w", "Mn_e_cr", "Mn_f", "Mn_f_w", "Mn_f_cr", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"]
    missing = [k for k in keys if k not in rules]
    if missing:
        raise LayoutError(f"{path} holds no " + ", ".join(missing))
    return {k: float(rules[k]) for k in keys}


# ---- reading a layout ----

GDS_MAGIC = b"\x00\x06\x00\x02"     # a GDSII stream opens with its HEADER record


def load(path, top):
    """(layout, cell) of a GDSII file's cell `top`; LayoutError when the file or cell is
    missing, or the file is not a readable GDSII stream."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        with path.open("rb") as f:
            head = f.read(4)
    except OSError as exc:
        raise LayoutError(f"{path}: cannot read ({exc})") from None
    if head != GDS_MAGIC:
        raise LayoutError(f"{path}: not a GDSII stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise LayoutError(f"{path}: unreadable GDSII ({exc})") from None
    cell = layout.cell(top)
    if cell is None:
        tops = ", ".join(c.name for c in layout.top_cells()) or "none"
        raise LayoutError(f"{path}: no cell {top} (top cells: {tops})")
    return layout, cell


def um(layout, value_um):
    """A length in um as an integer number of database units."""
    return int(round(value_um / layout.dbu))


def region(layout, cell, name):
    """The merged, flattened shapes of one kit layer under `cell` (empty if the layer is absent)."""
    layer, datatype = kit_layers()[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    reg = db.Region(cell.begin_shapes_rec(index))
    reg.merge()
    return reg


# ---- the GDS against its extracted netlist ----

def nmos_gates(layout, cell):
    """The NMOS gate fingers drawn under `cell`: GatPoly over N+ active in the substrate, one merged
    polygon a finger. The rule bench compares this count with the extracted netlist's NMOS devices
    (one a finger), so that the GDS measured is the one whose extraction the benches simulate."""
    nplus, _ = substrate(layout, cell)
    gates = nplus & region(layout, cell, "gatpoly_drw")
    gates.merge()
    return gates.count()


def netlist_nmos(text):
    """The NMOS devices (sg13_lv_nmos instances) of a SPICE netlist's text."""
    count = 0
    for line in text.replace("\n+", " ").lower().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and "sg13_lv_nmos" in words[1:]:
            count += 1
    if count == 0:
        raise LayoutError("the netlist holds no sg13_lv_nmos device")
    return count


# ---- LU.b ----

def substrate(layout, cell):
    """(N+ active in the substrate, substrate ties), derived as the kit deck does:
    pwell = extent not PWell:block not NWell not the DigiSub boundary (1 nm),
    nactiv = Activ not (pSD or nSD:block), pactiv = Activ and pSD,
    nact_fet = nactiv and pwell (LU.b's N+), ptap = pactiv and pwell (its ties).
    The deck's extent is the layout's bounding box; here it is the cell's."""
    chip = db.Region(cell.bbox())
    digisub = region(layout, cell, "digisub_drw")
    digisub_gap = digisub - digisub.sized(-um(layout, 0.001))
    pwell = chip - region(layout, cell, "pwell_block") - region(layout, cell, "nwell_drw") - digisub_gap
    activ = region(layout, cell, "activ_drw")
    psd = region(layout, cell, "psd_drw")
    nactiv = activ - (psd + region(layout, cell, "nsd_block"))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def disc(radius):
    """A disc of `radius` database units, as a polygon inscribed in the circle."""
    pts = [db.Point(int(round(radius * math.cos(2 * math.pi * k / CIRCLE_VERTICES))),
                    int(round(radius * math.sin(2 * math.pi * k / CIRCLE_VERTICES))))
           for k in range(CIRCLE_VERTICES)]
    return db.Polygon(pts)


def _beyond(targets, sources, d):
    """The parts of `targets` farther than d (database units) from every shape of `sources`."""
    if d <= 0:
        return targets - sources
    return targets - sources.minkowski_sum(disc(d))


def farthest(targets, sources, tol, max_steps=LU_B_MAX_STEPS):
    """(d, point): the largest Euclidean distance from any part of `targets` to the nearest
    shape of `sources`, in database units, and a point near where it is reached.

    Bisection on d for "targets not (sources grown by d) is empty", until the bracket is
    narrower than `tol`; d is the bracket's upper end, so it errs high (by under tol, plus
    the inscribed disc's 0.0075%). Raises LayoutError if `sources` is empty or the bracket does
    not close within `max_steps`."""
    if targets.is_empty():
        return 0, None
    if sources.is_empty():
        raise LayoutError("no source shapes to measure a distance to")
    box = targets.bbox() + sources.bbox()
    hi = int(math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_VERTICES))) + 2
    if not _beyond(targets, sources, hi).is_empty():
        raise LayoutError("the distance search's upper bound is not an upper bound")
    lo = 0
    worst = _beyond(targets, sources, lo)
    steps = 0
    while hi - lo > tol:
        steps += 1
        if steps > max_steps:
            raise LayoutError(f"the distance bisection did not close in {max_steps} steps")
        mid = (lo + hi) // 2
        left = _beyond(targets, sources, mid)
        if left.is_empty():
            hi = mid
        else:
            lo, worst = mid, left
    return hi, worst.bbox().center()


@dataclass(frozen=True)
class LuB:
    distance_um: float      # the farthest part of N+ in the substrate from a substrate tie
    margin_um: float        # 20 um minus that distance
    nplus_shapes: int       # merged N+ polygons in the substrate (0: nothing to check)
    ties: int               # merged substrate tie polygons
    worst_um: tuple         # (x, y) near the farthest part, or None


def lu_b(layout, cell):
    """LU.b on `cell`: the largest distance from any part of an N+ area outside NWell to the
    nearest substrate tie, and its margin to 20 um.

    The kit's deck flags an N+ shape only when none of it lies within 20 um of a tie (it
    grows the ties in 0.5 um octagon steps and keeps N+ shapes that do not touch them); the
    specification asks that every part of the N+ area lie within 20 um, which is what is
    measured here, at the Euclidean distance. An N+ area with no tie at all raises."""
    nplus, ties = substrate(layout, cell)
    nplus_count, tie_count = nplus.count(), ties.count()
    if nplus_count and not tie_count:
        raise LayoutError(f"{cell.name}: {nplus_count} N+ area(s) outside NWell and no substrate "
                          f"tie (LU.b fails at any distance)")
    d, point = farthest(nplus, ties, um(layout, LU_B_TOL_UM))
    distance = d * layout.dbu
    worst = None if point is None else (point.x * layout.dbu, point.y * layout.dbu)
    return LuB(distance, LU_B_MAX_UM - distance, nplus_count, tie_count, worst)


# ---- wide-metal spaces ----

def wide_part(metal, width):
    """The parts of `metal` wider than `width` (database units, even): the kit deck's
    opening, sized down and up by half the width (a line exactly `width` wide vanishes)."""
    if width % 2:
        raise LayoutError(f"a wide-line width of {width} database units has no half on the grid")
    return metal.sized(-width // 2).sized(width // 2)


def wide_space(metal, width, run, cap):
    """(space, wide_edges, pairs) on one layer, in database units: the least space between a
    part of `metal` wider than `width` and any shape of `metal` facing it over a parallel
    run above `run`, searched up to `cap` (space is None where no neighbour lies nearer).

    As the kit deck's M1.e, Mn.e, Mn.f and TM2.bR: metal sep wide, projection metrics, run at
    least run + 1 database unit. Unlike the deck, unshielded: KLayout's default shielding
    hides a neighbour whose own edge lies on a wide part (two wide lines side by side) and a
    notch within one polygon."""
    wide = wide_part(metal, width)
    wide_edges = wide.edges().count()
    if not wide_edges:
        return None, 0, 0
    pairs = metal.separation_check(wide, cap, False, db.Metrics.Projection, None, run + 1, None, False)
    distances = [ep.distance() for ep in pairs.each()]
    return (min(distances) if distances else None), wide_edges, len(distances)


@dataclass(frozen=True)
class WideResult:
    space_um: float         # the least space found, or the cap where none is nearer
    margin_um: float        # space minus the required space
    wide_edges: int         # edges of wide parts checked (0: no wide metal, margin is the cap's)
    pairs: int              # facing pairs found within the cap
    capped: bool            # no neighbour within the cap


def wide_rule(layout, cell, rule):
    """One wide-metal rule on `cell`, worst over its layers."""
    width, run, cap = um(layout, rule.width_um), um(layout, rule.run_um), um(layout, rule.cap_um)
    least, edges, pairs = None, 0, 0
    for name in rule.layers:
        space, n_edges, n_pairs = wide_space(region(layout, cell, name), width, run, cap)
        edges += n_edges
        pairs += n_pairs
        if space is not None and (least is None or space < least):
            least = space
    space_um = rule.cap_um if least is None else least * layout.dbu
    return WideResult(space_um, space_um - rule.space_um, edges, pairs, least is None)


# ---- all figures ----

def measure(layout, cell):
    """(LuB, [(WideRule, WideResult), ...]): both rules on `cell`."""
    return lu_b(layout, cell), [(rule, wide_rule(layout, cell, rule)) for rule in WIDE_RULES]


def figures(lub, wides):
    """The bench's figures, as an ordered {name: value}."""
    out = {
        "lu_b_margin_um": round(lub.margin_um, 4),
        "lu_b_max_distance_um": round(lub.distance_um, 4),
        "lu_b_nplus_shapes": lub.nplus_shapes,
        "lu_b_ties": lub.ties,
    }
    for rule, res in wides:
        out[f"{rule.name}_wide_space_margin_um"] = round(res.margin_um, 4)
        out[f"{rule.name}_wide_space_um"] = round(res.space_um, 4)
        out[f"{rule.name}_wide_edges"] = res.wide_edges
        out[f"{rule.name}_pairs_in_cap"] = res.pairs
    return out
