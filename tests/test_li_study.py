"""The Li study's pure parts: resonant inductance, node capacitance, the netlist copy, the match search."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import li_study  # noqa: E402
from fixture import BenchError  # noqa: E402

W0 = 2 * math.pi * 5.5e9


def test_resonant_inductance_known_answers():
    assert li_study.li_for_resonance(150e-15) == pytest.approx(5.5826e-9, rel=1e-4)
    assert li_study.li_for_resonance(837.3e-15) == pytest.approx(1.0e-9, rel=1e-4)   # 1 nH at 5.5 GHz
    assert li_study.li_for_resonance(75e-15) == pytest.approx(2 * li_study.li_for_resonance(150e-15))


@pytest.mark.parametrize("c", [0.0, -100e-15, math.nan, math.inf])
def test_resonant_inductance_of_no_capacitance_fails(c):
    with pytest.raises(BenchError):
        li_study.li_for_resonance(c)


def node_voltages(f, y_node, z_branch, v_far):
    """v at a node fed with 1 A, holding y_node to ground and a branch z_branch to a voltage v_far."""
    return (1 + v_far / z_branch) / (y_node + 1 / z_branch)


def test_node_capacitance_without_the_branch():
    f = np.array([5.45e9, 5.5e9, 5.55e9])
    y_true = 30e-3 + 2j * np.pi * f * 100e-15
    z = 2j * np.pi * f * 1e-9 + 3.46
    v_far = np.array([10 - 4j, 12 - 3j, 14 - 2j])
    v = node_voltages(f, y_true, z, v_far)
    y = li_study.node_admittance(f, 1.0, v, v_far, z)
    assert np.allclose(y, y_true, rtol=1e-12)
    assert li_study.node_capacitance(f, y) == pytest.approx(100e-15, rel=1e-9)
    # the branch's current counted with the wrong sign gives another value
    wrong = (1.0 + (v - v_far) / z) / v
    assert abs(np.imag(wrong[1]) / (2 * np.pi * f[1]) - 100e-15) > 10e-15


def test_inductive_or_dead_node_fails():
    f = np.array([5.45e9, 5.5e9, 5.55e9])
    y = 30e-3 + 1 / (2j * np.pi * f * 2e-9)
    with pytest.raises(BenchError, match="not capacitive"):
        li_study.node_capacitance(f, y)
    with pytest.raises(BenchError, match="zero"):
        li_study.node_admittance(f, 1.0, np.zeros(3), np.ones(3), np.ones(3))
    with pytest.raises(BenchError, match="NaN"):
        li_study.node_admittance(f, 1.0, np.array([1, math.nan, 1]), np.ones(3), np.ones(3))


def test_li_points():
    points = li_study.li_points(5e-9, [1.0e-9])
    assert points[0] == 1e-12 and 1.0e-9 in points and points[-1] == pytest.approx(6e-9)
    assert not any(abs(p / 1e-9 - 1) < 0.1 and p != 1e-9 for p in points)
    assert len(points) == len(set(points)) == 10


WISLA = """.subckt wisla rfin rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
XLg rfin rgm1 ind_q10 l=4.7n
XLs s1 vss ind_q10 l=0.5n
XLi d1 s2 ind_q10 l=1.0n
XLd dl vdd_rf ind_q10 l=1.0n
.ends wisla
"""


def test_study_copy_sets_li_and_parameters():
    text = li_study.study_copy(WISLA, 3.25e-9, extra=["Cprobe_dl dl vdd_rf 10n"])
    assert "XLi d1 s2 ind_q10 l=3.25e-09\n" in text
    assert "XLg rfin rgm1 ind_q10 l={study_lg}\n" in text
    assert "XLs s1 vss ind_q10 l={study_ls}\n" in text
    assert "XLd dl vdd_rf ind_q10 l=1.0n\n" in text
    assert text.index("Iprobe_s2") < text.index("Cprobe_dl") < text.index(".ends wisla")


@pytest.mark.parametrize("broken", [WISLA.replace("XLi d1 s2 ind_q10 l=1.0n\n", ""),
                                    WISLA.replace("XLg", "XLg rfin rgm1 ind_q10 l=4.7n\nXLg", 1),
                                    WISLA.replace(".ends wisla", ""),
                                    ""])
def test_study_copy_of_a_garbled_top_level_fails(broken):
    with pytest.raises(BenchError):
        li_study.study_copy(broken, 1e-9)


F_BAND = np.linspace(5.25e9, 5.75e9, 21)


def toy_core(ls, f=F_BAND, wt=2 * math.pi * 40e9, c=150e-15):
    """The impedance after Lg of an ideal degenerated stage: wT Ls + Ls's loss + j w Ls + 1/(j w C)."""
    w = 2 * math.pi * f
    return wt * ls + li_study.ind_q10_r(ls) + 1j * w * ls + 1 / (1j * w * c)


def toy_answer(wt=2 * math.pi * 40e9, c=150e-15):
    """Where that stage matches 50 ohm at 5.5 GHz: Lg + Ls resonates C, wT Ls + R(Lg) + R(Ls) = 50."""
    w0 = 2 * math.pi * 5.5e9
    lt = 1 / (w0 ** 2 * c)
    ls = (50 - li_study.ind_q10_r(lt)) / wt
    return lt - ls, ls


def test_core_impedance_takes_lg_out():
    z_core = toy_core(0.5e-9)
    z_in = z_core + li_study.z_ind_q10(F_BAND, 2e-9)
    v = z_in / (z_in + 50)                          # v(rfin) for 1 V behind 50 ohm
    assert np.allclose(li_study.core_impedance(F_BAND, v, 2e-9), z_core, rtol=1e-12)
    with pytest.raises(BenchError):
        li_study.core_impedance(F_BAND, np.ones(21), 2e-9)


@pytest.mark.parametrize("c", [150e-15, 300e-15])
def test_best_lg_known_answer(c):
    lg0, ls0 = toy_answer(c=c)
    f = np.array([5.499e9, 5.5e9, 5.501e9])
    lg, worst, edge = li_study.best_lg(f, toy_core(ls0, f, c=c), 5.499e9, 5.501e9)
    assert lg == pytest.approx(lg0, rel=2e-3) and worst < -40 and not edge


def test_best_lg_without_band_points_fails():
    with pytest.raises(BenchError):
        li_study.best_lg(F_BAND, toy_core(0.5e-9), 6e9, 7e9)
    with pytest.raises(BenchError):
        li_study.best_lg(F_BAND, toy_core(0.5e-9) * np.nan, 5.25e9, 5.75e9)


def toy_evaluate(calls, **kw):
    """Simulations of the toy stage at three points near 5.5 GHz: the best match is then the
    single-frequency one that toy_answer gives."""
    f = np.array([5.499e9, 5.5e9, 5.501e9])

    def evaluate(lss):
        calls.append(len(lss))
        return [(f, toy_core(ls, f, **kw)) for ls in lss]
    return evaluate


@pytest.mark.parametrize("wt", [2 * math.pi * 40e9, 2 * math.pi * 15e9])
def test_match_search_finds_the_matched_point(wt):
    calls = []
    lg, ls, worst, sims, at_edge = li_study.search_match(toy_evaluate(calls, wt=wt))
    lg0, ls0 = toy_answer(wt=wt)
    assert ls == pytest.approx(ls0, rel=0.01) and lg == pytest.approx(lg0, rel=2e-3) and not at_edge
    assert worst < -35
    assert sims == sum(calls) <= li_study.MATCH_BUDGET - 1 and len(calls) == 1 + li_study.REFINE_LEVELS


def test_match_search_picks_the_least_in_either_order():
    grid = [float(x) for x in li_study.log_grid(*li_study.LS_GRID)]
    good, better = grid[3], grid[9]

    def evaluate(lss, flip):
        out = []
        for ls in lss:
            target = better if flip else good
            other = good if flip else better
            # a core that matches fully only near `target`, partly near `other`
            z = 50 + 1e12 * (min(abs(math.log(ls / target)), 0.3 + abs(math.log(ls / other))))
            out.append((F_BAND, np.full(21, z, dtype=complex) - li_study.z_ind_q10(F_BAND, 3e-9)))
        return out

    _, ls_a, _, _, _ = li_study.search_match(lambda b: evaluate(b, False), levels=0)
    _, ls_b, _, _, _ = li_study.search_match(lambda b: evaluate(b, True), levels=0)
    assert ls_a == good and ls_b == better


def test_match_search_fails_on_nan_short_answer_or_budget():
    with pytest.raises(BenchError):
        li_study.search_match(lambda lss: [(F_BAND, toy_core(ls) * np.nan) for ls in lss])
    with pytest.raises(BenchError, match="answers returned"):
        li_study.search_match(lambda lss: [(F_BAND, toy_core(ls)) for ls in lss[1:]])
    with pytest.raises(BenchError, match="budget"):
        li_study.search_match(toy_evaluate([]), budget=20)


def test_s11_band_worst():
    f = np.linspace(5.25e9, 5.75e9, 11)
    s11 = np.linspace(0.1, 0.2, 11) * np.exp(1j * np.linspace(0, 3, 11))
    v_rfin = (1 + s11) / 2
    assert li_study.s11_band_worst(f, v_rfin) == pytest.approx(20 * math.log10(0.2))
    assert li_study.s11_band_worst(f, v_rfin[::-1]) == pytest.approx(20 * math.log10(0.2))
    with pytest.raises(Exception):
        li_study.s11_band_worst(f, np.full(11, 0.5))        # S11 = 0: minus infinity dB is no figure


def test_match_search_flags_a_best_ls_on_the_grid_edge():
    lg, ls, _, _, at_edge = li_study.search_match(toy_evaluate([], wt=2 * math.pi * 100e9))
    assert ls == pytest.approx(li_study.LS_GRID[0]) and at_edge      # the matched Ls lies below the grid
