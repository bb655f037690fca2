"""LU.b and the wide-metal spaces on small layouts drawn here with known answers."""

import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from wisla import rules
from wisla.rules import LayoutError

TOP = "wisla_core"
RULE = {r.name: r for r in rules.WIDE_RULES}


def draw(*shapes):
    """A layout whose cell wisla_core holds (kit layer, (x1, y1, x2, y2) in um) boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for name, box in shapes:
        layer, datatype = rules.kit_layers()[name]
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    return layout, cell


def nplus(box):
    return [("activ_drw", box)]


def tie(box):
    return [("activ_drw", box), ("psd_drw", box)]


def wide(layout_cell, name):
    return rules.wide_rule(*layout_cell, RULE[name])


# ---- the kit's own numbers ----

def test_kit_layer_numbers():
    layers = rules.kit_layers()
    assert layers["activ_drw"] == (1, 0)
    assert layers["psd_drw"] == (14, 0)
    assert layers["nwell_drw"] == (31, 0)
    assert layers["metal1_drw"] == (8, 0)
    assert layers["metal2_drw"] == (10, 0)
    assert layers["topmetal2_drw"] == (134, 0)


def test_kit_rule_values_equal_the_specification():
    kit = rules.kit_rule_values()
    assert kit["LU_b"] == rules.LU_B_MAX_UM
    for rule, prefix in [(RULE["m1"], "M1_e"), (RULE["m2to5"], "Mn_e"), (RULE["wide10"], "M1_f"),
                         (RULE["wide10"], "Mn_f"), (RULE["tm2"], "TM2_bR")]:
        kit_rule = (kit[prefix], kit[prefix + "_w"], kit[prefix + "_cr"])
        assert kit_rule == (rule.space_um, rule.width_um, rule.run_um)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(LayoutError, match="no ihp-sg13g2"):
        rules.kit_layers(str(tmp_path / "nokit"))


# ---- LU.b ----

@pytest.mark.parametrize("far_edge, margin", [(20.0, 1.0), (22.0, -1.0)])
def test_lu_b_pass_at_19_fail_at_21(far_edge, margin):
    # tie at x 0..1, N+ from x 3 to far_edge on the same y span: the farthest part is
    # far_edge - 1 um from the tie
    res = rules.lu_b(*draw(*tie((0, 0, 1, 1)), *nplus((3, 0, far_edge, 1))))
    assert res.distance_um == pytest.approx(far_edge - 1.0, abs=0.01)
    assert res.margin_um == pytest.approx(margin, abs=0.01)
    assert (res.nplus_shapes, res.ties) == (1, 1)


def test_lu_b_is_euclidean():
    # the far corner is (12, 16) um from the tie's corner: 20 um (a square sizing would give 16)
    res = rules.lu_b(*draw(*tie((0, 0, 1, 1)), *nplus((12.5, 16.5, 13, 17))))
    assert res.distance_um == pytest.approx(20.0, abs=0.01)
    assert res.margin_um == pytest.approx(0.0, abs=0.01)


def test_lu_b_every_part_of_an_area_counts():
    # one N+ bar from 3 to 26 um: its near end is within 20 um (the kit deck's shape-wise test
    # passes it), its far end is 25 um away
    res = rules.lu_b(*draw(*tie((0, 0, 1, 1)), *nplus((3, 0, 26, 1))))
    assert res.margin_um == pytest.approx(-5.0, abs=0.01)
    assert res.worst_um[0] > 20


@pytest.mark.parametrize("order", [(15.0, 18.0), (18.0, 15.0)])
def test_lu_b_worst_of_two_areas_in_both_orders(order):
    # a tall tie at x 0..1; N+ boxes in two rows whose far edges are 15 and 18 um from it
    shapes = tie((0, 0, 1, 10))
    for row, distance in enumerate(order):
        shapes += nplus((distance, 5 * row, distance + 1, 5 * row + 1))
    res = rules.lu_b(*draw(*shapes))
    assert res.distance_um == pytest.approx(18.0, abs=0.01)
    assert res.nplus_shapes == 2


@pytest.mark.parametrize("mirror", [False, True])
def test_lu_b_nearest_of_two_ties(mirror):
    # ties at x 0..1 and x 40..41; N+ at 30..31 is 10 um from the right tie, 30 from the left
    boxes = [(0, 0, 1, 1), (40, 0, 41, 1)]
    n = (30, 0, 31, 1)
    if mirror:
        boxes = [(41 - b[2], 0, 41 - b[0], 1) for b in reversed(boxes)]
        n = (41 - n[2], 0, 41 - n[0], 1)
    res = rules.lu_b(*draw(*tie(boxes[0]), *tie(boxes[1]), *nplus(n)))
    assert res.distance_um == pytest.approx(10.0, abs=0.01)


def test_lu_b_nwell_takes_n_plus_out_and_p_plus_in_nwell_is_no_tie():
    shapes = tie((0, 0, 1, 1)) + nplus((3, 0, 10, 1))
    shapes += nplus((60, 0, 61, 1)) + [("nwell_drw", (55, -5, 70, 6))]      # an ntap: not checked
    shapes += tie((8, 3, 9, 4)) + [("nwell_drw", (5, 2, 12, 8))]           # p+ in NWell: no tie
    res = rules.lu_b(*draw(*shapes))
    assert res.distance_um == pytest.approx(9.0, abs=0.01)
    assert (res.nplus_shapes, res.ties) == (1, 1)


def test_lu_b_pwell_block_takes_n_plus_out():
    shapes = tie((0, 0, 1, 1)) + nplus((3, 0, 10, 1)) + nplus((40, 0, 41, 1))
    shapes += [("pwell_block", (35, -5, 45, 5))]
    assert rules.lu_b(*draw(*shapes)).distance_um == pytest.approx(9.0, abs=0.01)


def test_lu_b_nsd_block_takes_n_plus_out():
    shapes = tie((0, 0, 1, 1)) + nplus((3, 0, 10, 1)) + nplus((40, 0, 41, 1))
    shapes += [("nsd_block", (39, -1, 42, 2))]
    assert rules.lu_b(*draw(*shapes)).distance_um == pytest.approx(9.0, abs=0.01)


def test_lu_b_no_n_plus_is_counted_as_none():
    res = rules.lu_b(*draw(*tie((0, 0, 1, 1)), ("metal1_drw", (0, 0, 50, 1))))
    assert (res.nplus_shapes, res.distance_um, res.margin_um) == (0, 0.0, 20.0)


def test_lu_b_n_plus_and_no_tie_fails():
    with pytest.raises(LayoutError, match="no substrate tie"):
        rules.lu_b(*draw(*nplus((0, 0, 1, 1))))


def test_bisection_is_bounded():
    layout, cell = draw(*tie((0, 0, 1, 1)), *nplus((3, 0, 20, 1)))
    n, t = rules.substrate(layout, cell)
    with pytest.raises(LayoutError, match="did not close"):
        rules.farthest(n, t, 5, max_steps=3)


# ---- wide-metal spaces ----

def pair(layer, wide_w, space, run, narrow_w=0.2, wide_len=None):
    """A wide line (x 0..wide_w, y 0..wide_len) and a narrow line `space` to its right over `run`."""
    wide_len = run if wide_len is None else wide_len
    return [(layer, (0, 0, wide_w, wide_len)), (layer, (wide_w + space, 0, wide_w + space + narrow_w, run))]


@pytest.mark.parametrize("space, margin", [(0.25, 0.01), (0.20, -0.04)])
def test_metal2_wide_space(space, margin):
    res = wide(draw(*pair("metal2_drw", 2.0, space, 2.0)), "m2to5")
    assert res.margin_um == pytest.approx(margin, abs=1e-6)
    assert res.space_um == pytest.approx(space, abs=1e-6)
    assert (res.wide_edges, res.pairs, res.capped) == (4, 1, False)


@pytest.mark.parametrize("run", [0.8, 1.0])
def test_metal2_run_not_above_1um_does_not_count(run):
    res = wide(draw(*pair("metal2_drw", 2.0, 0.20, run, wide_len=5.0)), "m2to5")
    assert (res.capped, res.pairs, res.wide_edges) == (True, 0, 4)
    assert res.space_um == pytest.approx(RULE["m2to5"].cap_um)
    assert res.margin_um == pytest.approx(5.0)


@pytest.mark.parametrize("width, margin", [(0.39, 5.0), (0.40, -0.02)])
def test_metal2_wider_than_0p39(width, margin):
    res = wide(draw(*pair("metal3_drw", width, 0.22, 2.0)), "m2to5")
    assert res.margin_um == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("width, space, margin", [(0.30, 0.20, 5.0), (0.31, 0.20, -0.02), (0.31, 0.22, 0.0)])
def test_metal1_wide_space(width, space, margin):
    res = wide(draw(*pair("metal1_drw", width, space, 2.0, narrow_w=0.16)), "m1")
    assert res.margin_um == pytest.approx(margin, abs=1e-6)


def test_metal1_is_not_metal2():
    cell = draw(*pair("metal1_drw", 2.0, 0.20, 2.0))
    assert wide(cell, "m2to5").wide_edges == 0
    assert wide(cell, "m1").margin_um == pytest.approx(-0.02, abs=1e-6)


@pytest.mark.parametrize("order", [(0.20, 0.23), (0.23, 0.20)])
def test_worst_of_two_neighbours_in_both_orders(order):
    left, right = order
    shapes = [("metal2_drw", (0, 0, 2, 2)),
              ("metal2_drw", (-left - 0.2, 0, -left, 2)),
              ("metal2_drw", (2 + right, 0, 2 + right + 0.2, 2))]
    res = wide(draw(*shapes), "m2to5")
    assert res.space_um == pytest.approx(0.20, abs=1e-6)
    assert res.pairs == 2


@pytest.mark.parametrize("layers", [("metal2_drw", "metal4_drw"), ("metal4_drw", "metal2_drw")])
def test_worst_over_layers_in_both_orders(layers):
    shapes = pair(layers[0], 2.0, 0.23, 2.0) + pair(layers[1], 2.0, 0.21, 2.0)
    res = wide(draw(*shapes), "m2to5")
    assert res.margin_um == pytest.approx(-0.03, abs=1e-6)
    assert res.wide_edges == 8


def test_two_wide_lines_side_by_side():
    # each line's edge lies on a wide part: KLayout's default shielding would hide this pair
    res = wide(draw(("metal2_drw", (0, 0, 2, 5)), ("metal2_drw", (2.22, 0, 4.22, 5))), "m2to5")
    assert res.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_notch_within_one_polygon():
    # a wide line with a hook: a narrow bridge at the bottom and an arm 0.22 um beside it
    shapes = [("metal2_drw", (0, 0, 2, 10)), ("metal2_drw", (2, 0, 2.42, 0.2)),
              ("metal2_drw", (2.22, 0, 2.42, 9))]
    res = wide(draw(*shapes), "m2to5")
    assert res.margin_um == pytest.approx(-0.02, abs=1e-6)


def test_narrow_stub_on_a_wide_line_is_no_neighbour():
    res = wide(draw(("metal2_drw", (0, 0, 2, 10)), ("metal2_drw", (2, 4, 12, 4.2))), "m2to5")
    assert (res.capped, res.pairs) == (True, 0)


@pytest.mark.parametrize("run, margin", [(15.0, -0.1), (9.0, 5.0)])
def test_wide10_run_above_10um(run, margin):
    shapes = [("metal3_drw", (0, 0, 12, 20)), ("metal3_drw", (12.5, 0, 13, run))]
    cell = draw(*shapes)
    assert wide(cell, "wide10").margin_um == pytest.approx(margin, abs=1e-6)
    assert wide(cell, "m2to5").margin_um == pytest.approx(0.26, abs=1e-6)


@pytest.mark.parametrize("width, margin", [(10.0, 5.0), (10.01, -0.1)])
def test_wide10_wider_than_10um_on_metal1(width, margin):
    shapes = [("metal1_drw", (0, 0, width, 20)), ("metal1_drw", (width + 0.5, 0, width + 1, 15))]
    assert wide(draw(*shapes), "wide10").margin_um == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("run, margin", [(60.0, -1.0), (50.0, 5.0)])
def test_topmetal2(run, margin):
    shapes = [("topmetal2_drw", (0, 0, 6, 60)), ("topmetal2_drw", (10, 0, 12, run))]
    cell = draw(*shapes)
    assert wide(cell, "tm2").margin_um == pytest.approx(margin, abs=1e-6)
    assert wide(cell, "wide10").wide_edges == 0


def test_absent_layers_count_zero_and_give_the_cap():
    res = wide(draw(*tie((0, 0, 1, 1))), "tm2")
    assert (res.wide_edges, res.pairs, res.capped) == (0, 0, True)
    assert res.margin_um == pytest.approx(5.0)


# ---- reading the GDS and the bench ----

def write(tmp_path, *shapes):
    layout, _ = draw(*shapes)
    path = tmp_path / "cell.gds"
    layout.write(str(path))
    return path


def test_load_reads_back(tmp_path):
    path = write(tmp_path, *tie((0, 0, 1, 1)), *nplus((3, 0, 20, 1)))
    layout, cell = rules.load(path, TOP)
    assert rules.lu_b(layout, cell).margin_um == pytest.approx(1.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        rules.load(tmp_path / "none.gds", TOP)


def test_missing_top_cell_fails(tmp_path):
    with pytest.raises(LayoutError, match="no cell other"):
        rules.load(write(tmp_path, *tie((0, 0, 1, 1))), "other")


@pytest.mark.parametrize("garble", ["text", "truncated", "empty"])
def test_garbled_gds_fails(tmp_path, garble):
    path = write(tmp_path, *tie((0, 0, 1, 1)), *nplus((3, 0, 20, 1)))
    data = path.read_bytes()
    path.write_bytes({"text": b"not a layout\n", "truncated": data[: len(data) // 2], "empty": b""}[garble])
    with pytest.raises(LayoutError):
        rules.load(path, TOP)


def bench(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_bench_prints_only_figures(tmp_path):
    path = write(tmp_path, *tie((0, 0, 1, 1)), *nplus((3, 0, 22, 1)), *pair("metal2_drw", 2.0, 0.20, 2.0))
    run = bench(path, TOP)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = -?\d+(\.\d+)?", line) for line in lines), lines
    figures = {k: float(v) for k, v in (line.split(" = ") for line in lines)}
    assert figures["lu_b_margin_um"] == pytest.approx(-1.0, abs=0.01)
    assert figures["m2to5_wide_space_margin_um"] == pytest.approx(-0.04, abs=1e-6)
    assert figures["m2to5_wide_edges"] == 4
    assert (figures["tm2_wide_edges"], figures["tm2_wide_space_margin_um"]) == (0, 5.0)
    assert len(figures) == 4 + 4 * len(rules.WIDE_RULES) + 1  # and gds_nmos_gates; no netlist by hand
    assert figures["gds_nmos_gates"] == 0


@pytest.mark.parametrize("case", ["missing", "garbled", "no_cell"])
def test_bench_fails_clearly(tmp_path, case):
    path = write(tmp_path, *tie((0, 0, 1, 1)))
    top = TOP
    if case == "missing":
        path = tmp_path / "none.gds"
    elif case == "garbled":
        path.write_bytes(path.read_bytes()[:40])
    else:
        top = "other"
    run = bench(path, top)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.startswith("rules: ")


# ---- the GDS against its extracted netlist ----

def test_nmos_gates_count_fingers_in_the_substrate_only():
    # two poly fingers across one N+ strip, one across a strip in NWell (a PMOS), one on field
    shapes = [*nplus((0, 0, 3, 1)), ("gatpoly_drw", (0.5, -0.2, 0.63, 1.2)), ("gatpoly_drw", (1.5, -0.2, 1.63, 1.2)),
              *nplus((10, 0, 13, 1)), ("nwell_drw", (9, -1, 14, 2)), ("gatpoly_drw", (11, -0.2, 11.13, 1.2)),
              ("gatpoly_drw", (20, 0, 20.13, 1))]
    assert rules.nmos_gates(*draw(*shapes)) == 2


def test_netlist_nmos_counts_instances_of_the_kit_nmos():
    text = ("X0 d g s vss sg13_lv_nmos l=0.13u w=4u\nX1 d g s vdd sg13_lv_pmos l=0.13u w=4u\n"
            "X2 s g d vss sg13_lv_nmos l=0.13u w=4u\n* X3 d g s vss sg13_lv_nmos\nX4 a b vss rppd l=1u w=1u\n")
    assert rules.netlist_nmos(text) == 2


def test_netlist_without_nmos_fails():
    with pytest.raises(LayoutError):
        rules.netlist_nmos("X0 a b vss rppd l=1u w=1u\n")


def test_bench_fails_when_the_gds_is_not_the_extracted_one(tmp_path):
    layout, _ = draw(*tie((0, 0, 1, 1)), *nplus((3, 0, 6, 1)), ("gatpoly_drw", (4, -0.2, 4.13, 1.2)))
    gds = tmp_path / "core.gds"
    layout.write(str(gds))
    netlist = tmp_path / "core.spice"
    netlist.write_text("X0 d g s vss sg13_lv_nmos l=0.13u w=1u\nX1 d g s vss sg13_lv_nmos l=0.13u w=1u\n")
    env = {**__import__("os").environ, "SIGNOFF_NETLIST": str(netlist)}
    bench = [sys.executable, str(ROOT / "benches" / "rules.py"), str(gds), TOP]
    failed = subprocess.run(bench, capture_output=True, text=True, env=env)
    assert failed.returncode == 1 and "not the layout that was extracted" in failed.stderr
    netlist.write_text("X0 d g s vss sg13_lv_nmos l=0.13u w=1u\n")
    passed = subprocess.run(bench, capture_output=True, text=True, env=env)
    assert passed.returncode == 0 and "netlist_nmos = 1" in passed.stdout
