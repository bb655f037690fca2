"""Blocks cut from a flat extracted netlist, the wiring left at the model's nodes, and Y from runs."""

import numpy as np
import pytest

from wisla import blocks
from wisla.errors import ModelError

NETLIST = """* a flat extraction
.subckt core g1 d1 s1 dl vdd vss
X0 d1 g1 s1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X1 s1 g1 d1 vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
X2 xbank_d0 dl cap_cmim l=4.2u w=4.2u
X3 xbank_d0 net_1_2 vss rhigh l=17u w=0.5u b=0
X4 net_1_2 vdd vss rhigh l=17u w=0.5u b=0
X5 dl vss cap_cmim l=15u w=15u
Cw0 d1 g1 2e-15
Cw1 d1 vss 1e-15
Cw2 dl xbank_d0 3e-15
Cw3 net_1_2 vss 4e-16
Cw4 dl vdd 5e-15
Cw5 g1 xbias_a 7e-16
+
.ends core
"""


def test_cut_takes_the_devices_and_maps_the_bulk_to_ground():
    text, names, own = blocks.cut(NETLIST, "blk", lambda n, nets, m: n in ("x0", "x1"), ["g1", "d1", "s1"])
    assert names == {"x0", "x1"}
    assert ".subckt blk g1 d1 s1" in text
    assert "X0 d1 g1 s1 0 sg13_lv_nmos" in text and "X1 s1 g1 d1 0 sg13_lv_nmos" in text
    assert "Cw" not in text and own == set()


def test_cut_follows_an_unnamed_net_and_brings_its_wiring():
    text, names, own = blocks.cut(NETLIST, "bank", lambda n, nets, m: n == "x3" or n == "x2",
                                  ["dl", "vdd"], own=lambda net: net.startswith("xbank_"))
    assert names == {"x2", "x3", "x4"}           # X4 sits on net_1_2 only with X3
    assert own == {"xbank_d0", "net_1_2"}
    assert "Cw2 dl xbank_d0 3e-15" in text and "Cw3 net_1_2 0 4e-16" in text
    assert "Cw4" not in text                     # dl to vdd touches no own net


def test_cut_refuses_a_device_on_a_foreign_named_net():
    with pytest.raises(ModelError, match="xbank_d0"):
        blocks.cut(NETLIST, "blk", lambda n, nets, m: n == "x2", ["dl"])


def test_cut_with_nothing_chosen_fails():
    with pytest.raises(ModelError):
        blocks.cut(NETLIST, "blk", lambda n, nets, m: False, ["dl"])


def test_a_hierarchical_netlist_fails():
    with pytest.raises(ModelError, match="flat"):
        blocks.flat_lines(NETLIST + ".subckt other a b\n.ends other\n")


def test_wiring_sums_couplings_and_grounds_and_skips_owned_nets():
    w = blocks.wiring(NETLIST, ["g1", "s1", "d1", "dl"], owned={"xbank_d0", "net_1_2"})
    assert w == {"g1-d1": pytest.approx(2e-15), "d1": pytest.approx(1e-15), "dl": pytest.approx(5e-15),
                 "g1": pytest.approx(7e-16)}


def test_wiring_with_a_garbled_value_fails():
    with pytest.raises(ModelError, match="Cw1"):
        blocks.wiring(NETLIST.replace("Cw1 d1 vss 1e-15", "Cw1 d1 vss 1f5e"), ["d1"], owned=set())


def test_uncovered_names_a_device_left_out():
    assert blocks.uncovered(NETLIST, ["dl"], covered={"x2", "x5"}) == []
    assert blocks.uncovered(NETLIST, ["dl"], covered={"x2"}) == ["X5"]


def test_admittance_from_runs_recovers_a_known_matrix():
    y = np.array([[0.02 + 0.003j, -0.001j], [0.03 - 0.002j, 0.002 + 0.004j]])
    v = np.array([[1.0, 0.01], [0.02 + 0.01j, 0.9]])          # the runs' port voltages (columns)
    got = blocks.admittance(v, y @ v)
    assert np.allclose(got, y, rtol=1e-12, atol=1e-15)
    # swapped ports give the transposed-about-the-anti-diagonal matrix, not the same one
    assert not np.allclose(blocks.admittance(v[::-1], (y @ v)[::-1]), y)


def test_admittance_of_dependent_runs_fails():
    with pytest.raises(ModelError):
        blocks.admittance([[1, 2], [1, 2]], [[1, 2], [3, 4]])
    with pytest.raises(ModelError):
        blocks.admittance([[1, 0], [0, float("nan")]], [[1, 0], [0, 1]])
