"""The route-cost study's netlist copy and figures (benches/route_costs.py)."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import route_costs as rc  # noqa: E402

from conftest import CASES  # noqa: E402

KNOWN = (CASES / "routes_known.spice").read_text()


def test_only_the_named_resistors_are_scaled():
    text = rc.scaled_copy(KNOWN, ["Rw0", "Rw4"], 1e-3)
    lines = text.splitlines()
    assert "Rw0 dl dl__n1 0.001" in lines and "Rw4 s2 s2__t2 0.0015" in lines
    assert "Rw1 dl__n1 dl__t1 2" in lines and "Rw3 s2 s2__t1 0.5" in lines


def test_a_resistor_that_is_not_there_fails():
    with pytest.raises(rc.CostError, match="Rw99"):
        rc.scaled_copy(KNOWN, ["Rw0", "Rw99"])


def test_a_resistor_written_twice_fails():
    with pytest.raises(rc.CostError):
        rc.scaled_copy(KNOWN + "Rw0 dl dl__n1 1\n", ["Rw0"])


def test_figures_need_nf_s21_and_the_codes():
    printed = "nf_db = 2.5\ns21_db = 12.25\ntb_code = 9\ntf_code = 5\n"
    assert rc.figures(printed) == {"nf_db": 2.5, "s21_db": 12.25, "tb_code": 9, "tf_code": 5}
    with pytest.raises(rc.CostError, match="s21_db"):
        rc.figures(printed.replace("s21_db = 12.25\n", ""))
