"""The Li study's own parts: resonant inductance, node capacitance, the top level's copy, the match
loop, the table and the plot's input."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import li_study  # noqa: E402
from fixture import BenchError  # noqa: E402
from wisla import match  # noqa: E402

W0 = 2 * math.pi * 5.5e9


def test_resonant_inductance_known_answers():
    assert li_study.li_for_resonance(837.3e-15) == pytest.approx(1.0e-9, rel=1e-4, abs=0)   # 1 nH at 5.5 GHz
    assert li_study.li_for_resonance(150e-15) == pytest.approx(5.5826e-9, rel=1e-4, abs=0)
    assert li_study.li_for_resonance(75e-15) == pytest.approx(2 * li_study.li_for_resonance(150e-15), rel=1e-12,
                                                              abs=0)


@pytest.mark.parametrize("c", [0.0, -100e-15, math.nan, math.inf])
def test_resonant_inductance_of_no_capacitance_fails(c):
    with pytest.raises(BenchError):
        li_study.li_for_resonance(c)


def test_node_capacitance_without_the_branch():
    """A node of 30 mS + 100 fF with a branch of 1 nH to a far node: fed 1 A, the branch's current
    taken out gives 100 fF; the branch's current counted with the wrong sign does not."""
    f = np.array([5.45e9, 5.5e9, 5.55e9])
    y_true = 30e-3 + 2j * np.pi * f * 100e-15
    z = 2j * np.pi * f * 1e-9 + 3.46
    v_far = np.array([10 - 4j, 12 - 3j, 14 - 2j])
    v = (1 + v_far / z) / (y_true + 1 / z)
    assert li_study.node_capacitance(f, 1.0, v, v_far, z) == pytest.approx(100e-15, rel=1e-9, abs=0)
    # the branch's current with the wrong sign, or the near and far nodes swapped, give another value
    # or no capacitance at all (an error)
    for args in ((v, v_far, -z), (v_far, v, z)):
        try:
            wrong = li_study.node_capacitance(f, 1.0, *args)
        except BenchError:
            continue
        assert wrong != pytest.approx(100e-15, rel=0.1, abs=0)


@pytest.mark.parametrize("v", [np.zeros(3), np.array([1, math.nan, 1])])
def test_dead_or_garbled_node_fails(v):
    f = np.array([5.45e9, 5.5e9, 5.55e9])
    with pytest.raises(BenchError):
        li_study.node_capacitance(f, 1.0, v, np.ones(3), np.ones(3))


WISLA = """.subckt wisla rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
XLg rfin rgm1 ind_q10 l=4.7n
XLs s1 vss ind_q10 l=0.5n
XLi d1 s2 ind_q10 l=1.0n
XLd dl vdd_rf ind_q10 l=1.0n
.ends wisla
"""


def test_study_copy_sets_li_parameters_and_probes():
    text = li_study.study_copy(WISLA, 3.25e-9, extra=["Cprobe_dl dl vdd_rf 10n"])
    assert "XLi d1 s2 ind_q10 l=3.25e-09\n" in text
    assert "XLg rfin rgm1 ind_q10 l={study_lg}\n" in text and "XLs s1 vss ind_q10 l={study_ls}\n" in text
    assert "XLd dl vdd_rf ind_q10 l=1.0n\n" in text
    for node in ("rfg", "s1", "d1", "s2"):           # each probe pushes current into its node
        assert f"Iprobe_{node} vss {node} dc 0 ac 0\n" in text
    assert text.index("Iprobe_s2") < text.index("Cprobe_dl") < text.index(".ends wisla")


@pytest.mark.parametrize("broken", [WISLA.replace("XLi d1 s2 ind_q10 l=1.0n\n", ""),
                                    WISLA.replace("XLg", "XLg rfin rgm1 ind_q10 l=4.7n\nXLg", 1),
                                    WISLA.replace(".ends wisla", ""), ""])
def test_study_copy_of_a_garbled_top_level_fails(broken):
    with pytest.raises(BenchError):
        li_study.study_copy(broken, 1e-9)


def test_probe_lines_drive_one_node():
    lines = li_study.probe("s1")
    assert lines[0] == "alter @vs1[acmag] = 0"
    assert "alter @i.xdut.iprobe_s1[acmag] = 1" in lines
    assert sum(line.endswith("= 1") for line in lines) == 1
    assert not any(line.endswith("= 1") for line in li_study.probe(None))


F = np.linspace(5.25e9, 5.75e9, 21)


def stage(f, c, gm):
    """Y at (gate, source) of an ideal degenerated device (tests/test_match.py's)."""
    w = 2 * np.pi * f
    y = np.zeros((len(w), 2, 2), complex)
    y[:, 0, 0], y[:, 0, 1] = 1j * w * c, -1j * w * c
    y[:, 1, 0], y[:, 1, 1] = -(1j * w * c + gm), 1j * w * c + gm
    return y


class FakeCase(li_study.Case):
    """The match loop of Case with a two-port whose gm falls with Ls (its DC drop), as on the core."""

    def __init__(self, slope):
        self.name, self.rg, self.slope, self.calls = "fake", 0.3, slope, []

    def two_port(self, lg, ls, tb, tf, k):
        self.calls.append((lg, ls, k))
        return F, stage(F, 200e-15, 0.03 * (1 - self.slope * ls / 1e-9))


def test_match_loop_settles_with_the_bias_moving():
    case = FakeCase(slope=0.05)
    lg, ls, f, y, at_edge, runs = case.match(3.3e-9, 0.7e-9, 8, 4, 0)
    assert runs == len(case.calls) and 2 <= runs <= li_study.MATCH_RUNS and not at_edge
    # the pair returned is the last one simulated, within NEAR_DB of the best its own run allows
    assert (lg, ls) == case.calls[-1][:2]
    here = match.worst_s11_db(match.input_impedance(f, y, lg, ls, 0.3))
    assert here - match.best_match(f, y, 0.3)[2] < li_study.NEAR_DB


def test_match_loop_that_never_settles_fails():
    class Wandering(FakeCase):
        def two_port(self, lg, ls, tb, tf, k):
            self.calls.append(k)
            return F, stage(F, 200e-15 * (1 + 0.5 * (k % 2)), 0.03)   # each run another device
    with pytest.raises(BenchError, match="runs"):
        Wandering(0).match(3.3e-9, 0.7e-9, 8, 4, 0)


class Corner:
    name, wire_scale = "typical", 1.0


ROW = {"li_nh": 1.0, "lg_nh": 3.3, "ls_nh": 0.7, "tb": 9, "tf": 3, "icore_trim_ma": 3.01, "nf_db": 2.31, "s21_db": 14.5, "s11_db": -13.6,
       "zd1_node_max_ohm": 120.0,
       "zd1_max_ohm": 56.0, "re_zin_min_ohm": 12.0, "k_min": 1.8, "match_runs": 3, "match_at_edge": 0}


def test_table_has_a_row_a_case_in_order():
    rows = {"short": {**ROW, "li_nh": 0.001}, "li1n": ROW}
    text = li_study.table(Corner(), rows, {"s2": 178e-15, "d1": 147e-15})
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    assert len(lines) == 3 and lines[1].startswith("| short | 0.001 |") and lines[2].startswith("| li1n | 1 |")
    cells = [len(re.findall(r"(?<!\\)\|", line)) for line in lines]          # unescaped bars
    assert cells == [len(li_study.COLUMNS) + 2] * 3
    assert "C_s2 178.0 fF, C_d1 147.0 fF" in text


def write_csv(path, rows):
    import csv
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "case", *li_study.COLUMNS])
        for corner, case, row in rows:
            writer.writerow([corner, case, *[row[c] for c in li_study.COLUMNS]])


def test_read_rows_keeps_corners_apart(tmp_path):
    a, b = tmp_path / "a.csv", tmp_path / "b.csv"
    write_csv(a, [("typical", "short", {**ROW, "nf_db": 2.2}), ("typical", "li1n", ROW)])
    write_csv(b, [("slow_hot", "li1n", {**ROW, "nf_db": 3.1})])
    data = li_study.read_rows([b, a])
    assert [r["nf_db"] for r in data["typical"]] == [2.2, 2.31] and data["slow_hot"][0]["nf_db"] == 3.1


@pytest.mark.parametrize("garble", ["empty", "column", "value"])
def test_read_rows_of_a_garbled_file_fails(tmp_path, garble):
    path = tmp_path / "x.csv"
    write_csv(path, [("typical", "li1n", ROW)])
    text = path.read_text()
    if garble == "empty":
        text = text.splitlines()[0] + "\n"
    elif garble == "column":
        text = text.replace("nf_db", "nf")
    else:
        text = text.replace(",2.31,", ",abc,")
    path.write_text(text)
    with pytest.raises(BenchError):
        li_study.read_rows([path])
    with pytest.raises(OSError):
        li_study.read_rows([tmp_path / "missing.csv"])
