"""The dc bench's replica figures: which fingers are the M2 copy and its feed, and their Vds, Vdsat and margin."""

import os
import sys
from pathlib import Path

import pytest

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dc  # noqa: E402
import fixture  # noqa: E402
from fixture import BenchError  # noqa: E402


def test_schematic_fingers_by_their_nets():
    fingers, drain = dc.replica_fingers((CASES / "replica_schematic.spice").read_text())
    assert drain == "xbias_d2r"
    assert fingers["copy"] == ["n.xdut.xcore.xbias.xm2r1.nsg13_lv_nmos", "n.xdut.xcore.xbias.xm2r2.nsg13_lv_nmos"]
    assert fingers["feed"] == ["n.xdut.xcore.xbias.xpr1.nsg13_lv_pmos", "n.xdut.xcore.xbias.xpr2.nsg13_lv_pmos"]


def test_extracted_fingers_in_either_orientation():
    fingers, drain = dc.replica_fingers((CASES / "replica_extracted.spice").read_text())
    assert drain == "xbias_d2r"
    assert fingers["copy"] == ["n.xdut.xcore.x3.nsg13_lv_nmos", "n.xdut.xcore.x5.nsg13_lv_nmos"]
    assert fingers["feed"] == ["n.xdut.xcore.x1.nsg13_lv_pmos", "n.xdut.xcore.x7.nsg13_lv_pmos"]


def test_the_old_circuit_has_its_copy_drain_at_vb1():
    text = (CASES / "replica_schematic.spice").read_text().replace(" d2r ", " vb1 ").replace("XRLV d2r", "XRLV vb1")
    fingers, drain = dc.replica_fingers(text)
    assert drain == "vb1" and len(fingers["copy"]) == 2 and len(fingers["feed"]) == 2


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("vcas s2r vss sg13_lv_nmos", "vcas s2x vss sg13_lv_nmos").replace("vcas\n+ s2r", "vcas\n+ s2x"),
     "no finger of the replica's M2 copy"),
    (lambda t: t.replace("XM2R2 d2r", "XM2R2 d3r"), "not one net"),
    (lambda t: t.replace("XPR1 d2r", "XPR1 nsf").replace("XPR2 d2r", "XPR2 nsf"), "no PMOS finger"),
    (lambda t: t.replace("wisla_core", "other_core"), "no subcircuit wisla_core"),
    (lambda t: t.replace("Xbias iref vb1 vcas vdd vss bias_dac", "Xbias iref vb1 vcas vdd bias_dac"), "4 nets for 5 ports"),
    (lambda t: "", "no subcircuit wisla_core"),
])
def test_a_netlist_without_the_copy_or_its_feed_fails(edit, message):
    with pytest.raises(BenchError, match=message):
        dc.replica_fingers(edit((CASES / "replica_schematic.spice").read_text()))


FINGERS = {"copy": ["a", "b"], "feed": ["c"]}
LOG = """copy_vds_0 0 2.500000e-01
copy_vdsat_0 0 1.500000e-01
copy_vds_1 0 3.000000e-01
copy_vdsat_1 0 2.400000e-01
feed_vds_0 0 4.000000e-01
feed_vdsat_0 0 2.000000e-01
"""


def test_least_margin_picks_the_finger_nearest_triode():
    assert dc.least_margin(LOG, FINGERS, "copy", 0) == (0.3, 0.24)      # margin 0.06, not 0.10
    assert dc.least_margin(LOG, FINGERS, "feed", 0) == (0.4, 0.2)


@pytest.mark.parametrize("log, message", [
    (LOG.replace("copy_vdsat_1 0 2.400000e-01\n", ""), "no vds or vdss"),
    (LOG.replace("copy_vds_1 0 3.000000e-01", "copy_vds_1 0 -3.000000e-01"), "vds -0.3"),
    (LOG.replace("copy_vdsat_0 0 1.500000e-01", "copy_vdsat_0 0 nan"), "vdss nan"),
    (LOG.replace("copy_vds_0 0 2.500000e-01", "copy_vds_0 0 "), "unreadable or empty"),
    (LOG.replace("copy_vds_0 0", "copy_vds_0 1"), "no vds or vdss"),
])
def test_least_margin_fails_on_a_missing_or_garbled_value(log, message):
    with pytest.raises(BenchError, match=message):
        dc.least_margin(log, FINGERS, "copy", 0)


def test_the_kit_psp_model_gives_vds_and_vdsat_in_either_orientation(tmp_path, monkeypatch):
    """Known answer on the kit's own PSP card (typical): a 4 um finger at Vgs = 0.6 V and Vds = 0.3 V
    reads vds = 0.3 V exactly and vdss near 0.19 V whichever way round it is drawn; the margin is their
    difference. A kit that is not there fails the test, it is not skipped."""
    pdk = os.environ.get("PDK_ROOT")
    kit = Path(pdk or "/nonexistent") / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "osdi" / "psp103.osdi").exists():
        pytest.fail(f"the kit's PSP model is not at {kit}/osdi/psp103.osdi (PDK_ROOT={pdk!r})")
    (tmp_path / ".spiceinit").write_text(f"set ng_nomodcheck\nosdi {kit}/osdi/psp103.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    paths = ["n.x1.xm.nsg13_lv_nmos", "n.x2.xm.nsg13_lv_nmos"]
    deck = "\n".join([
        "* replica margin test", f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        ".subckt finger d g s", "XM d g s 0 sg13_lv_nmos w=4u l=0.13u", ".ends",
        "Vd d 0 0.3", "Vg g 0 0.6", "X1 d g 0 finger", "X2 0 g d finger",
        ".control", "set num_threads=1", "op", *dc.finger_lines({"copy": paths}, 0), ".endc", ".end", ""])
    log = fixture.run(deck, tmp_path, "margin")
    vds, vdsat = dc.least_margin(log, {"copy": paths}, "copy", 0)
    assert vds == pytest.approx(0.3, abs=1e-9)
    assert 0.15 < vdsat < 0.24
    for k in (0, 1):       # the swapped finger reads the same, not a negative Vds
        assert fixture.op_values(log, f"copy_vds_{k}")[0] == pytest.approx(0.3, abs=1e-9)
        assert fixture.op_values(log, f"copy_vdsat_{k}")[0] == pytest.approx(vdsat, rel=1e-6)
