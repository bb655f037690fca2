"""Route resistances from an extraction with resistance (wisla.routes): known networks."""

import pytest

from conftest import CASES
from wisla import routes
from wisla.routes import CAP, N, Route, RouteError

KNOWN = (CASES / "routes_known.spice").read_text()
DRAINS = Route("m2", 0.2, "dl pin to the drains", "dl", (N, "d", {"d": "dl", "g": "vcas"}))
SOURCES = Route("s2", 1.0, "s2 pin to the sources", "s2", (N, "s", {"s": "s2", "g": "vcas"}))
GATES = Route("vcas", 1.0, "plate to the gates", (CAP, "top", {"top": "vcas"}), (N, "g", {"g": "vcas"}))


def test_known_answers():
    values = routes.measure_all(KNOWN, [DRAINS, SOURCES, GATES])
    assert values["m2"] == pytest.approx(2.0, rel=1e-9)        # a factor of 2 or a lost finger shows
    assert values["s2"] == pytest.approx(0.5, rel=1e-9)
    assert values["vcas"] == pytest.approx(3.75, rel=1e-9)


def spine(taps=25, segment=0.05, tap=0.01, first_on_pin=False):
    """A pin at one end of a spine of TAPS fingers: SEGMENT ohm between taps, TAP ohm to each finger."""
    lines = [".subckt wisla_core s1 vss"]
    for k in range(taps):
        lines.append(f"Rw{2 * k} {'s1' if k == 0 else f's1__n{k - 1}'} s1__n{k} {segment}")
        finger = "s1" if (first_on_pin and k == 0) else f"s1__t{k}"
        if finger != "s1":
            lines.append(f"Rw{2 * k + 1} s1__n{k} {finger} {tap}")
        lines.append(f"X{k} d g {finger} vss sg13_lv_nmos w=4u l=0.13u")
    return "\n".join(lines + [".ends"]) + "\n"


SPINE = Route("s1", 0.3, "s1 pin to the sources", "s1", (N, "s", {"g": "g"}))


def test_a_spine_of_fingers_reads_its_spread_not_its_nearest_finger():
    # segment k carries (25 - k) / 25 A: V_k = 0.05 * sum of those up to k, plus 0.01 / 25
    expected = sum(sum(0.05 * (25 - j) / 25 for j in range(k + 1)) + 0.01 / 25 for k in range(25)) / 25
    assert expected == pytest.approx(0.4424, abs=1e-4)
    assert routes.measure_all(spine(), [SPINE])["s1"] == pytest.approx(expected, rel=1e-9)


def test_a_finger_on_the_pin_node_counts_as_zero_not_the_whole_route():
    value = routes.measure_all(spine(first_on_pin=True), [SPINE])["s1"]
    assert 0.4 < value < 0.4424


def test_unequal_fingers_in_both_orders():
    swapped = KNOWN.replace("Rw3 s2 s2__t1 0.5", "Rw3 s2 s2__t1 1.5").replace("Rw4 s2 s2__t2 1.5", "Rw4 s2 s2__t2 0.5")
    assert routes.measure_all(swapped, [SOURCES])["s2"] == pytest.approx(0.5, rel=1e-9)


def test_a_swapped_port_is_caught():
    # the drains measured from the s2 pin: a route lies on one net
    wrong = Route("m2", 0.2, "s2 pin to the drains", "s2", (N, "d", {"d": "dl", "g": "vcas"}))
    with pytest.raises(RouteError, match="one net"):
        routes.measure_all(KNOWN, [wrong])


def test_an_open_route_fails():
    with pytest.raises(RouteError, match="no wire path"):
        routes.measure_all(KNOWN.replace("Rw0 dl dl__n1 1\n", ""), [DRAINS])


def test_missing_terminals_and_ports_fail():
    with pytest.raises(RouteError, match="no sg13_lv_nmos"):
        routes.measure_all(KNOWN, [Route("x", 1, "", "dl", (N, "d", {"d": "dl", "g": "g1"}))])
    with pytest.raises(RouteError, match="not a port"):
        routes.measure_all(KNOWN, [Route("x", 1, "", "rfout", (N, "d", {"d": "dl"}))])


def test_capacitance_only_or_garbled_input_fails():
    c_only = "\n".join(line for line in KNOWN.splitlines() if not line.startswith("Rw"))
    with pytest.raises(RouteError, match="no wire resistor"):
        routes.measure_all(c_only, [DRAINS])
    with pytest.raises(RouteError, match="not a number"):
        routes.measure_all(KNOWN.replace("Rw0 dl dl__n1 1", "Rw0 dl dl__n1 one"), [DRAINS])
    with pytest.raises(RouteError, match="unread line"):
        routes.measure_all(KNOWN.replace("C0 dl vss 1f", "Q0 dl vss 1f"), [DRAINS])
    with pytest.raises(RouteError, match="no .subckt"):
        routes.measure_all("Rw0 a b 1\n", [DRAINS])


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert routes.main([str(tmp_path / "none.spice")]) == 1
    assert "routes:" in capsys.readouterr().err


def test_the_resistors_that_carry_a_route():
    ex = routes.Extraction(KNOWN)
    # dl: Rw0 1 ohm at 1 A (1 W), Rw1 and Rw2 2 ohm at 0.5 A (0.5 W each): 2 W in all
    names, share = DRAINS.carrying(ex, 0.45)
    assert names == ["Rw0"] and share == pytest.approx(0.5)
    names, share = DRAINS.carrying(ex, 0.99)
    assert sorted(names) == ["Rw0", "Rw1", "Rw2"] and share == pytest.approx(1.0)
    # s2: Rw4 (1.5 ohm, 0.375 W) before Rw3 (0.5 ohm, 0.125 W), in whichever order they are written
    assert SOURCES.carrying(ex, 0.7) == (["Rw4"], pytest.approx(0.75))
    swapped = KNOWN.replace("Rw3 s2 s2__t1 0.5", "Rw3 s2 s2__t1 1.5").replace("Rw4 s2 s2__t2 1.5", "Rw4 s2 s2__t2 0.5")
    assert SOURCES.carrying(routes.Extraction(swapped), 0.7) == (["Rw3"], pytest.approx(0.75))
    # vcas: Rw5 carries the whole 1 A (3 W), Rw6 the far gate's 0.5 A (0.75 W) of 3.75 W
    assert GATES.carrying(ex, 0.75) == (["Rw5"], pytest.approx(0.8))


@pytest.mark.parametrize("fraction", [0, 1.5, -0.2])
def test_a_share_that_is_no_fraction_fails(fraction):
    with pytest.raises(RouteError):
        DRAINS.carrying(routes.Extraction(KNOWN), fraction)
