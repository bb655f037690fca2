"""The corner's wire and via scale on an extraction written at typical figures (wisla.wires)."""
import pytest

from wisla import wires

HEADER = """* a corner
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib {res}
.temp {temp}
.param vdd=1.08
"""

NETLIST = """.subckt core a b vss
X0 a g b vss sg13_lv_nmos w=4u l=0.13u
Rw0 a a__label0xt1 2.5
Rw1 a__label0xt1 a__label0xt2 1.5k
Rfloat0 xr_body vss 1e15
X1 xr_body b vss rhigh w=0.5u l=14u
.ends core
"""


def test_typical_is_one():
    assert wires.scale("res_typ", 27) == pytest.approx(1.0)


def test_worst_case_hot_takes_the_via_ratio_and_the_largest_coefficient():
    # 20/9 ohm a Via1 cut, TopMetal2's 3800 ppm/K over 58 K
    assert wires.scale("res_wcs", 85) == pytest.approx(20 / 9 * (1 + 3800e-6 * 58), rel=1e-9)


def test_best_case_cold_takes_topmetal1_ratio_and_the_smallest_coefficient():
    # below 27 C the larger factor is the smallest coefficient's, Metal1's 3400 ppm/K
    assert wires.scale("res_bcs", -40) == pytest.approx(15 / 18 * (1 - 3400e-6 * 67), rel=1e-9)


def test_the_corners_order_both_ways():
    assert wires.scale("res_wcs", 27) > wires.scale("res_typ", 27) > wires.scale("res_bcs", 27)
    assert wires.scale("res_typ", 85) > wires.scale("res_typ", 27) > wires.scale("res_typ", -40)


def test_passive_corner_read_from_the_header():
    assert wires.passive_corner(HEADER.format(res="res_wcs", temp=85)) == "res_wcs"
    assert wires.passive_corner(HEADER.format(res="res_bcs", temp=85)) == "res_bcs"
    # a mismatch sample's header names the corner's mismatch section
    assert wires.passive_corner(HEADER.format(res="res_wcs_mismatch", temp=85)) == "res_wcs"
    assert wires.passive_corner(HEADER.format(res="res_bcs_mismatch", temp=85)) == "res_bcs"


@pytest.mark.parametrize("header", ["* no resistor corner\n.temp 27\n",
                                    HEADER.format(res="res_nokit", temp=27),
                                    HEADER.format(res="res_mismatch", temp=27),
                                    HEADER.format(res="res_wcs", temp=27) + ".lib /k/cornerRES.lib res_bcs\n"])
def test_header_without_one_known_resistor_corner_fails(header):
    with pytest.raises(wires.WireScaleError):
        wires.passive_corner(header)


def test_scale_netlist_scales_wires_only():
    text, count = wires.scale_netlist(NETLIST, 2.0)
    assert count == 2
    lines = text.splitlines()
    assert "Rw0 a a__label0xt1 5" in lines
    assert "Rw1 a__label0xt1 a__label0xt2 3000" in lines
    assert "Rfloat0 xr_body vss 1e15" in lines
    assert "X1 xr_body b vss rhigh w=0.5u l=14u" in lines


def test_an_indented_resistor_is_scaled_too():
    text, count = wires.scale_netlist(NETLIST.replace("Rw0 a", "  Rw0 a"), 2.0)
    assert count == 2 and "Rw0 a a__label0xt1 5" in text.splitlines()


def test_the_copy_moves_with_the_deck_temperature(tmp_path):
    """ngspice itself: a wire written at 2 ohm with the hot coefficient reads 2 ohm at 27 C (the
    trim's temperature) and 2 (1 + 0.0038 * 58) ohm at 85 C, in one session by `option temp`."""
    import shutil
    import subprocess
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text, _ = wires.scale_netlist(".subckt w a b\nRw0 a b 1\n.ends w\n", 2.0, wires.coefficient(85))
    deck = tmp_path / "tc.sp"
    deck.write_text("* wire tc\n" + text + "V1 p 0 1\nX1 p 0 w\n.control\nset num_threads=1\noption temp=27\nop\n"
                    "print -i(v1)\noption temp=85\nop\nprint -i(v1)\n.endc\n.end\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60).stdout
    currents = [float(line.split("=")[1]) for line in out.splitlines() if line.strip().startswith("-i(v1)")]
    assert currents == [pytest.approx(1 / 2.0, rel=1e-6), pytest.approx(1 / (2.0 * (1 + 0.0038 * 58)), rel=1e-6)]


def test_a_capacitance_only_netlist_scales_nothing():
    text, count = wires.scale_netlist(".subckt c a\nC0 a 0 1f\n.ends c\n", 2.7)
    assert count == 0 and "C0 a 0 1f" in text


@pytest.mark.parametrize("line", ["Rw9 a b", "Rw9 a b x1k", "Rw9 a b -3", "Rw9 a b 1 tc1=1"])
def test_garbled_resistor_fails(line):
    with pytest.raises(wires.WireScaleError):
        wires.scale_netlist(NETLIST + line + "\n", 1.5)


def test_unknown_corner_or_temperature_fails():
    with pytest.raises(wires.WireScaleError):
        wires.scale("res_nokit", 27)
    with pytest.raises(wires.WireScaleError):
        wires.scale("res_typ", 400)
    with pytest.raises(wires.WireScaleError):
        wires.scale_netlist(NETLIST, 0)
    with pytest.raises(wires.WireScaleError):
        wires.scale_netlist(NETLIST, 1.0, tc1=-0.0038)


def test_write_scaled(tmp_path):
    source, dest = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(NETLIST)
    at_temp, at_trim, count = wires.write_scaled(source, dest, HEADER.format(res="res_wcs", temp=85), 85)
    assert count == 2 and at_temp == pytest.approx(wires.scale("res_wcs", 85))
    assert at_trim == pytest.approx(20 / 9)
    # the passive factor in the value, the hot coefficient as tc1: the deck's temperature does the rest
    assert f"Rw0 a a__label0xt1 {2.5 * 20 / 9:.6g} tc1=0.0038" in dest.read_text().splitlines()
    at_temp, at_trim, _ = wires.write_scaled(source, dest, HEADER.format(res="res_bcs", temp=-40), -40)
    assert at_trim == pytest.approx(15 / 18) and at_temp == pytest.approx(15 / 18 * (1 - 3400e-6 * 67))
    assert f"Rw0 a a__label0xt1 {2.5 * 15 / 18:.6g} tc1=0.0034" in dest.read_text().splitlines()
    with pytest.raises(FileNotFoundError):
        wires.write_scaled(tmp_path / "missing.spice", dest, HEADER.format(res="res_wcs", temp=85), 85)
