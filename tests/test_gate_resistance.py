"""M1's gate resistance element follows the extraction (benches/fixture.py, gate_resistance)."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import fixture  # noqa: E402

TOP = ".subckt wisla rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2 rg_m1=0.84 rg_m1_poly=0.31\n.ends wisla\n"


def netlist(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text(".subckt wisla_core g1 vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_capacitance_only_takes_the_whole_gate(tmp_path):
    path = netlist(tmp_path, ["C0 g1 vss 1f", "Rfloat1 a b 1e15"])
    assert fixture.gate_resistance(path, TOP) == pytest.approx(0.84)


def test_resistive_extraction_takes_the_poly_alone(tmp_path):
    path = netlist(tmp_path, ["C0 g1 vss 1f", "Rw0 g1 g1__a_1_2t0 0.05"])
    assert fixture.gate_resistance(path, TOP) == pytest.approx(0.31)


def test_the_committed_top_level_reads(tmp_path):
    path = netlist(tmp_path, ["C0 g1 vss 1f"])
    whole = fixture.gate_resistance(path)
    poly = fixture.gate_resistance(netlist(tmp_path, ["Rw0 g1 g1__x 0.1"]))
    assert 0 < poly < whole


def test_a_top_level_without_the_parameters_fails(tmp_path):
    path = netlist(tmp_path, ["C0 g1 vss 1f"])
    with pytest.raises(fixture.BenchError, match="rg_m1"):
        fixture.gate_resistance(path, ".subckt wisla rfin rfout\n.ends\n")
