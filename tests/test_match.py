"""The input match (wisla.match): an ideal degenerated stage whose best match is known in closed form."""

import math

import numpy as np
import pytest

from wisla import match

F = np.linspace(5.25e9, 5.75e9, 21)          # the band, its edges among the points
W1, W2 = 2 * math.pi * 5.25e9, 2 * math.pi * 5.75e9


def ideal_stage(f, c, gm):
    """Y at (gate, source) of an ideal device: Cgs between the ports, gm (v_g - v_s) from drain
    (ground) into the source. Z_core with Ls below it: j w Ls + 1/(j w C) + gm Ls / C."""
    w = 2 * np.pi * np.asarray(f)
    y = np.zeros((len(w), 2, 2), complex)
    y[:, 0, 0], y[:, 0, 1] = 1j * w * c, -1j * w * c
    y[:, 1, 0], y[:, 1, 1] = -(1j * w * c + gm), 1j * w * c + gm
    return y


@pytest.mark.parametrize("c, gm", [(150e-15, 40e-3), (300e-15, 20e-3)])
def test_ideal_stage_matches_its_closed_form(c, gm):
    lg0, ls0, worst0 = match.minimax_series_rlc(c, gm / c)
    lg, ls, worst, at_edge = match.best_match(F, ideal_stage(F, c, gm), rg=0.0, q=math.inf)
    assert ls == pytest.approx(ls0, rel=2e-3, abs=0) and lg == pytest.approx(lg0, rel=2e-3, abs=0)
    assert worst == pytest.approx(worst0, abs=0.01) and not at_edge


def test_closed_form_by_hand():
    """150 fF, wT = 2 pi 40 GHz: X_e = (w2 - w1)/(C w1 w2) = 17.57 ohm, R = 53.0 ohm, -15.36 dB."""
    c, wt = 150e-15, 2 * math.pi * 40e9
    lg, ls, worst = match.minimax_series_rlc(c, wt)
    x_e = (W2 - W1) / (c * W1 * W2)
    assert x_e == pytest.approx(17.57, abs=0.01)
    assert ls * wt == pytest.approx(math.hypot(50, x_e), abs=0) and ls * wt == pytest.approx(53.0, abs=0.05)
    assert lg + ls == pytest.approx(1 / (c * W1 * W2), abs=0)
    assert worst == pytest.approx(-15.36, abs=0.01)
    # the single-frequency match (Rs and resonance at 5.5 GHz) is worse over the band
    w0 = 2 * math.pi * 5.5e9
    z = 50 + 1j * (2 * np.pi * F * (1 / (w0 ** 2 * c)) - 1 / (2 * np.pi * F * c))
    assert match.worst_s11_db(z) > worst + 0.05


def test_losses_and_gate_resistance_move_the_match():
    """ind_q10 losses and Rg add to the real part: the best Ls falls by their share."""
    c, gm = 150e-15, 40e-3
    y = ideal_stage(F, c, gm)
    lg_l, ls_l, _, _ = match.best_match(F, y, rg=0.0, q=math.inf)
    lg_q, ls_q, _, _ = match.best_match(F, y, rg=2.0, q=10.0)
    assert ls_q < ls_l * 0.95
    # the lossy best match, checked in closed form: the real part at 5.5 GHz is near R*
    z = match.input_impedance(F, y, lg_q, ls_q, 2.0)
    assert z[10].real == pytest.approx(math.hypot(50, (W2 - W1) / (c * W1 * W2)), rel=0.03, abs=0)


def test_swapped_ports_give_another_answer():
    c, gm = 150e-15, 40e-3
    y = ideal_stage(F, c, gm)
    swapped = y[:, ::-1, ::-1]
    _, ls, worst, _ = match.best_match(F, y, rg=0.0, q=math.inf)
    _, ls_s, worst_s, _ = match.best_match(F, swapped, rg=0.0, q=math.inf)
    assert abs(ls_s / ls - 1) > 0.1 or worst_s > worst + 3


def test_core_admittance_takes_the_input_out():
    """The network's Z at (rfg, s1) with Lg0, Rg, Rs and Ls0 in place, back to the core's Y."""
    c, gm, lg0, ls0, rg = 200e-15, 30e-3, 3.3e-9, 0.7e-9, 0.31
    y_core = ideal_stage(F, c, gm)
    y_full = y_core.copy()
    y_full[:, 0, 0] += 1 / (50 + match.z_ind(F, lg0) + rg)
    y_full[:, 1, 1] += 1 / match.z_ind(F, ls0)
    z = np.linalg.inv(y_full)
    assert np.allclose(match.core_admittance(F, z, lg0, ls0, rg), y_core, rtol=1e-9, atol=1e-12)
    # a factor of 2 in Ls0 leaves a core that is not the stage
    assert not np.allclose(match.core_admittance(F, z, lg0, 2 * ls0, rg), y_core, rtol=1e-3)


def test_input_impedance_of_the_ideal_stage():
    c, gm, lg, ls = 150e-15, 40e-3, 2e-9, 0.5e-9
    w = 2 * np.pi * F
    z = match.input_impedance(F, ideal_stage(F, c, gm), lg, ls, 0.0, q=math.inf)
    assert np.allclose(z, gm * ls / c + 1j * w * (lg + ls) + 1 / (1j * w * c), rtol=1e-12)


def test_best_point_on_the_range_edge_is_flagged():
    """A stage so fast that Ls would be below the search range."""
    lg, ls, _, at_edge = match.best_match(F, ideal_stage(F, 150e-15, 20.0), rg=0.0, q=math.inf)
    assert at_edge and ls == pytest.approx(match.LS_RANGE[0], abs=0)


@pytest.mark.parametrize("bad", ["nan", "shape", "band"])
def test_garbled_two_port_fails(bad):
    y = ideal_stage(F, 150e-15, 40e-3)
    f = F
    if bad == "nan":
        y[3, 0, 1] = np.nan
    elif bad == "shape":
        y = y[:, :, 0]
    else:
        f = F + 2e9
    with pytest.raises(match.MatchError):
        match.best_match(f, y, rg=0.0)
    if bad != "band":
        with pytest.raises(match.MatchError):
            match.core_admittance(f, y, 1e-9, 1e-9, 0.3)
