"""The tank bench's readers of the netlist (benches/tank.py): M2's fingers and dl's wiring capacitance."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import fixture  # noqa: E402
import tank  # noqa: E402

NETLIST = """\
X1 s2__label1xt10 vcas__a_1_2t2 dl__label6xt4 vss__l7 sg13_lv_nmos w=4u l=0.25u
X2 dl__label6xt5 vcas__a_1_2t3 s2__label1xt11 vss__l7 sg13_lv_nmos w=4u l=0.25u
X3 xbias_s2r vcas__a_1_2t9 vb1__a_3 vss__l7 sg13_lv_nmos w=4u l=0.25u
X4 so__a vbsf__a_9 vss__l8 vss__l8 sg13_lv_nmos w=5u l=0.26u
X5 vdd dl__label6xt9 so__a vss__l8 sg13_lv_nmos w=4u l=0.13u
Cw0 dl__label6xn301 d1__label5xn115 2.5e-15
Cw1 vss dl 1.5f
Cw2 s2__x vss 7f
C9 dlx vss 9f
"""


def test_m2_fingers_either_way_round_and_not_the_copy():
    assert tank.mos_on(NETLIST, "dl", "vcas") == [("X1", "vcas__a_1_2t2"), ("X2", "vcas__a_1_2t3")]


def test_the_tail_by_its_gate():
    assert tank.mos_on(NETLIST, "vss", "vbsf") == [("X4", "vbsf__a_9")]


def test_wiring_capacitance_sums_dl_alone():
    """2.5 fF and 1.5 fF touch dl; 7 fF is on s2 and 9 fF on a net whose name only begins with dl."""
    assert tank.wiring_capacitance(NETLIST) == pytest.approx(4.0e-15)
    assert tank.wiring_capacitance(NETLIST, "s2") == pytest.approx(7.0e-15)


def test_a_garbled_value_fails():
    with pytest.raises(fixture.BenchError):
        tank.wiring_capacitance("Cw0 dl vss 2.5xx\n")
