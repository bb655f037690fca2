"""Blocks cut from a flat extracted netlist with their routes, the wiring left at the model's nodes,
and Y from runs. The case tests/cases/rc_blocks.spice is written by hand with known answers."""

import numpy as np
import pytest

from conftest import CASES
from wisla import blocks, noise
from wisla.errors import ModelError

RC = (CASES / "rc_blocks.spice").read_text()


def lna(text=RC):
    ex = blocks.Extraction(text)
    result, placed, hubs = blocks.lna_partition(ex, noise.extracted_groups(text))
    return ex, result, placed, hubs


def block_text(name, text=RC):
    ex, result, placed, hubs = lna(text)
    return blocks.cut(ex, result[name], placed, hubs, f"blk_{name}")


def lines(text):
    return set(text.splitlines())


def test_sub_nodes_go_by_their_base_names():
    assert blocks.base("s1__label0xt10") == "s1" and blocks.base("VCAS__a_1736_14722t2") == "vcas"
    assert blocks.base("dl") == "dl"


def test_hubs_are_the_pins_and_the_gates():
    _, _, _, hubs = lna()
    assert hubs["g1"] == "g1" and hubs["vcas"] == "vcas__f_t0"
    assert (hubs["d1"], hubs["dl"], hubs["vss"]) == ("d1", "dl", "vss")


def test_routes_read_their_known_resistance():
    ex, result, _, _ = lna()
    err = {name: part["route_error"] for name, part in result.items()}
    assert err["m1"]["s1"][1] == pytest.approx(0.3, rel=1e-9)      # 0.1 + 0.4 / 2
    assert err["m1"]["d1"][1] == pytest.approx(0.3, rel=1e-9)
    assert err["cin"]["g1"][1] == pytest.approx(0.01 + 1 / (1 / 0.5 + 1 / 2560), rel=1e-9)
    assert err["rb"]["g1"][1] == pytest.approx(1 / (1 / 2500 + 1 / 60.5), rel=1e-9)
    assert err["m2"]["dl"][1] == pytest.approx(0.32, rel=1e-9)
    assert err["rsh"]["vdd_rf"][1] == pytest.approx(1.8, rel=1e-9)
    # the wires a cut leaves out carry under 0.1% of its current: Cin's route reads 0.5100 ohm
    assert err["cin"]["g1"][0] == pytest.approx(0.51 - err["cin"]["g1"][1], rel=1e-9)
    assert all(abs(e) <= 1e-3 * r for part in err.values() for e, r in part.values())


def test_m1_cut_takes_its_routes_and_writes_its_ports():
    text, names, caps = block_text("m1")
    assert names == {"x0", "x1"}
    assert text.splitlines()[0] == ".subckt blk_m1 g1 d1 s1"
    body = lines(text)
    assert "X0 d1__a_t0 g1 s1__a_t0 vss__v_t0 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u" in body
    assert {"Rw5 d1 d1__a_t0 0.3", "Rw6 s1 s1__a_n0 0.1", "Rw7 s1__a_n0 s1__a_t0 0.4", "Rw8 s1__a_n0 s1__a_t1 0.4",
            "Rw9 0 vss__v_t0 1"} <= body
    # the drain-to-source coupling inside M1, and the drain to g1's branch written at the port g1
    assert {"Cw0 d1__a_t0 s1__a_n0 10f", "Cw1 d1__a_t0 g1 4f"} <= body
    assert caps == {"cw0", "cw1"}
    assert not any(line.startswith(("Rw1 ", "Rw3", "Rw4", "Rw10")) for line in body)


def test_cin_and_rb_share_g1_by_their_currents():
    cin, _, _ = block_text("cin")
    assert {"Rw0 rfg rfg__c_t0 0.05", "Rw1 g1 g1__b_n0 0.5", "Rw2 g1__b_n0 g1__b_t1 0.01"} <= lines(cin)
    assert not any(line.startswith(("Rw3", "Rw4")) for line in lines(cin))   # under 0.1% of Cin's current
    rb, _, _ = block_text("rb")
    assert {"Rw1 g1 g1__b_n0 0.5", "Rw3 g1__b_n0 g1__b_t0 60", "Rw4 g1 g1__b_t0 2500"} <= lines(rb)
    assert "X3 vb1 g1__b_t0 vss__v_t1 rhigh w=0.5u l=14u b=0" in lines(rb)


def test_vcas_hub_is_m2s_gate_and_the_decoupling_has_the_route():
    m2, _, _ = block_text("m2")
    assert "X4 dl__d_t0 vcas s2__e_t0 vss__v_t0 sg13_lv_nmos" in m2
    vcas, _, _ = block_text("vcas")
    assert {"Rw17 vcas vcas__f_t1 0.8", "X12 vcas__f_t1 0 cap_cmim w=20u l=20u"} <= lines(vcas)


def test_vdd_comes_whole_with_the_buffer_and_is_a_dc_port_of_the_bank():
    buffer, names, _ = block_text("buffer")
    assert "x16" in names and {"X16 vdd__i_t0 0 cap_cmim w=36.3u l=36.3u", "Rw21 vdd vdd__i_t0 0.2",
                               "Rw22 vdd__i_t0 vdd__i_t1 5"} <= lines(buffer)
    assert "X9 vdd dl__d_t3 xbuf_so 0 sg13_lv_nmos w=4u l=0.13u" in lines(buffer)
    bank, names, _ = block_text("bank")
    assert "X17 vdd xbank_d0 0 rhigh w=0.5u l=17u b=0" in lines(bank)      # vdd__i_t1 is the port
    assert not any(line.startswith(("Rw21", "Rw22")) for line in lines(bank))


def test_wiring_keeps_only_what_no_block_takes():
    ex, _, placed, _ = lna()
    assert blocks.wiring(ex, ["rfg", "g1", "s1", "d1", "s2", "dl", "vcas"], set(placed)) == {
        "d1-dl": pytest.approx(1e-15, rel=1e-9, abs=0), "dl": pytest.approx(2e-15, rel=1e-9, abs=0)}
    assert placed["cw4"][1] == ["0", "dl__d_n0"]          # a poly body's capacitance, to ground


def test_wire_groups_put_each_wire_in_one_block():
    _, result, _, _ = lna()
    groups = blocks.wire_groups(result)
    assert (groups["rw1"], groups["rw3"], groups["rw7"], groups["rw12"], groups["rw13"]) == \
        ("cin", "rb", "m1", "m2", "rsh")
    assert groups["rw11"] in ("m2", "bank", "rsh", "buffer")        # the strap from the pin, shared


def test_a_device_at_a_model_node_in_no_block_fails():
    text = RC.replace("Rfloat0", "X15 d1__a_t0 vss__v_t0 cap_cmim w=2u l=2u\nRfloat0")
    with pytest.raises(ModelError, match="X15"):
        lna(text)


def test_a_wire_in_no_block_fails():
    text = RC.replace("Rfloat0", "Rw20 s1__a_x1 s1__a_x2 5\nRfloat0")   # an island of s1
    with pytest.raises(ModelError, match="Rw20"):
        lna(text)


def test_a_terminal_without_its_wire_fails():
    with pytest.raises(ModelError, match="d1__a_t0"):
        lna(RC.replace("Rw5 d1 d1__a_t0 0.3\n", ""))


@pytest.mark.parametrize("old, new, match", [
    ("Rw5 d1 d1__a_t0 0.3", "Rw5 d1 d1__a_t0 abc", "Rw5"),
    ("Rw5 d1 d1__a_t0 0.3", "Rw5 d1 d1__a_t0", "Rw5"),
    ("Rw5 d1 d1__a_t0 0.3", "Rw5 d1 s1__a_t0 0.3", "two nets"),
    ("Cw3 dl vss 2f", "Cw3 dl vss -2f", "Cw3"),
])
def test_garbled_lines_fail(old, new, match):
    with pytest.raises(ModelError, match=match):
        blocks.Extraction(RC.replace(old, new))


def test_gates_on_two_sub_nodes_with_no_wire_between_fail():
    with pytest.raises(ModelError, match="M1: the gates' sub-nodes are not joined"):
        lna(RC.replace("X1 s1__a_t1 g1 d1__a_t0", "X1 s1__a_t1 g1__b_zz d1__a_t0"))


def test_gates_on_two_joined_sub_nodes_take_cins_plate_as_hub():
    """M1's fingers on g1 and on g1__b_n0 (0.5 ohm apart): Cin's plate g1__b_t1, 0.01 ohm from n0, is
    the sub-node off the gates of least route."""
    _, _, _, hubs = lna(RC.replace("X1 s1__a_t1 g1 d1__a_t0", "X1 s1__a_t1 g1__b_n0 d1__a_t0"))
    assert hubs["g1"] == "g1__b_t1"


def gates(t2, t3):
    """t2 and t3 fingers of one MOS group on two gate sub-nodes, each 1 ohm from a star node s, and a
    node q 0.1 ohm from t2 alone."""
    devices = [f"X{i} d g{'2' if i < t2 else '3'} src vss sg13_lv_nmos w=4u l=0.13u" for i in range(t2 + t3)]
    text = "\n".join(devices).replace(" g2 ", " vcas__x_t2 ").replace(" g3 ", " vcas__x_t3 ")
    return blocks.Extraction(".subckt core d src vss\n" + text + "\nRw1 vcas__x_t2 vcas__x_s 1\n"
                             "Rw2 vcas__x_t3 vcas__x_s 1\nRw3 vcas__x_t2 vcas__x_q 0.1\n.ends core\n")


def test_gates_on_two_sub_nodes_take_the_hub_of_least_route_in_both_orders():
    everyone = lambda name, nets, model: True  # noqa: E731
    # the gates' mean voltage for 1 A: 3 at t2, 1 at t3: from q 0.75 x 0.1 + 0.25 x (0.1 + 0.25 x 2)
    # = 0.225 ohm, from s 0.75 x 0.75 + 0.25 x 0.25 = 0.625 ohm
    assert gates(3, 1).gate_node(everyone, "M2") == "vcas__x_q"
    # 1 at t2, 3 at t3: from q 0.25 x 0.1 + 0.75 x (0.1 + 0.75 x 2) = 1.225 ohm, from s 0.625 ohm
    assert gates(1, 3).gate_node(everyone, "M2") == "vcas__x_s"
    assert blocks._route_resistance(gates(3, 1).wires, "vcas__x_q", {"vcas__x_t2": 3, "vcas__x_t3": 1}) == \
        pytest.approx(0.225, rel=1e-9, abs=0)
    assert blocks._route_resistance(gates(1, 3).wires, "vcas__x_q", {"vcas__x_t2": 1, "vcas__x_t3": 3}) == \
        pytest.approx(1.225, rel=1e-9, abs=0)


def test_gates_on_two_nets_fail():
    ex = blocks.Extraction(".subckt core d s vss\nX0 d vcas__x_t2 s vss sg13_lv_nmos w=4u l=0.13u\n"
                           "X1 d g1 s vss sg13_lv_nmos w=4u l=0.13u\n.ends core\n")
    with pytest.raises(ModelError, match="M2: the gates sit on 2 nets"):
        ex.gate_node(lambda name, nets, model: True, "M2")


def test_a_hierarchical_netlist_fails():
    with pytest.raises(ModelError, match="flat"):
        blocks.flat_lines(RC + ".subckt other a b\n.ends other\n")


def test_capacitance_only_nets_are_their_own_hubs():
    """A capacitance-only extraction: one node a net, no wires; the cut is the devices alone."""
    text = "\n".join(line for line in RC.splitlines() if not line.startswith(("Rw", "Rfloat", "Cw")))
    for old in ("d1__a_t0", "s1__a_t0", "s1__a_t1", "vss__v_t0", "vss__v_t1", "g1__b_t1", "rfg__c_t0", "g1__b_t0",
                "dl__d_t0", "dl__d_t1", "dl__d_t2", "dl__d_t3", "vcas__f_t0", "vcas__f_t1", "s2__e_t0",
                "vdd_rf__g_t0", "rfout__h_t0"):
        text = text.replace(old, old.split("__")[0])
    m1, names, _ = block_text("m1", text)
    assert names == {"x0", "x1"} and "Rw" not in m1
    assert "X0 d1 g1 s1 0 sg13_lv_nmos" in m1


def test_uncovered_names_a_device_left_out():
    ex = blocks.Extraction(RC)
    assert blocks.uncovered(ex, ["dl"], covered={"x4", "x5", "x6", "x7", "x9"}) == []
    assert blocks.uncovered(ex, ["dl"], covered={"x4", "x5", "x6", "x9"}) == ["X7"]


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


def test_a_wire_with_its_temperature_coefficient_is_cut_with_it():
    from wisla import blocks as b
    text = ".subckt c a\nRw0 a a__n1 2.0 tc1=0.0038\nC0 a 0 1f\n.ends c\n"
    ex = b.Extraction(text)
    assert ex.wires[0][3] == 2.0 and ex.wires[0][4][4] == "tc1=0.0038"
    for bad in ("Rw0 a a__n1 2.0 tc2=0.1", "Rw0 a a__n1 2.0 tc1=x", "Rw0 a a__n1 2.0 1 2"):
        with pytest.raises(b.ModelError):
            b.Extraction(text.replace("Rw0 a a__n1 2.0 tc1=0.0038", bad))
