"""The input match: the Lg and Ls with the least worst S11 over a band, from the core's two-port.

The input as cells/wisla.spice draws it: the source's Rs at rfin, Lg (an ind_q10) from rfin to
rgm1, M1's gate resistance Rg from rgm1 to rfg, and the core; Ls (an ind_q10) from s1 to ground.
The core, with everything behind it in place (Li, Ld, the bank, the buffer and its load), is a
two-port at (rfg, s1) against ground of admittance Y (2 x 2 at each frequency). Ls is a shunt
at port 2, Lg and Rg are in series before port 1:

    Z_core = 1 / (Y11 - Y12 Y21 / (Y22 + y_Ls)),     y_Ls = 1 / Z_L(Ls)
    Z_in   = Z_core + Rg + Z_L(Lg),                   Z_L(L) = j w L + w0 L / Q   (ind_q10)
    S11    = (Z_in - Rs) / (Z_in + Rs)

A bench measures Y with the input in place (Lg0, Ls0, Rg and Rs): a test current into rfg, then
one into s1, give the network's Z at (rfg, s1); the core's Y is Z^-1 less what is known to hang
on each port (core_admittance):

    Y_core = Z^-1 - diag(1 / (Rs + Z_L(Lg0) + Rg), 1 / Z_L(Ls0))

best_match searches Lg and Ls for the least worst |S11| over the band: a log grid of both, then
finer grids around the best point (REFINE times), all by count. The known answer (tests): an ideal
degenerated stage (Cgs between the ports, gm from the gate-source voltage), lossless inductors
and Rg = 0, has Z_in = wT Ls + j (w L - 1/(w C)) with L = Lg + Ls; the least worst |S11| over
[w1, w2] puts the reactance's zero at the band's geometric centre and equal at its edges,
L = 1/(C w1 w2), X_e = (w2 - w1)/(C w1 w2), and the real part at sqrt(Rs^2 + X_e^2), not Rs
(minimax_series_rlc).
"""

import math

import numpy as np

from .errors import MeasureError

F0 = 5.5e9                  # Hz, where an ind_q10 has its Q
Q_IND = 10.0                # cells/ind_q10.spice
RS = 50.0
BAND = (5.25e9, 5.75e9)     # the S11 row's band
LS_RANGE = (0.02e-9, 10e-9)
LG_RANGE = (0.05e-9, 20e-9)
COARSE = (161, 801)         # grid points of Ls and Lg, log spaced
REFINE = 4                  # finer grids around the best point: 41 x 41 over two coarse steps each way


class MatchError(MeasureError):
    """A two-port or band that cannot give a match (NaN, wrong shape, no band points)."""


def z_ind(f, l_h, q=Q_IND):
    """The impedance of an inductor of Q q at F0 (its R fixed at every frequency): j w L + w0 L / q.
    q = inf gives a lossless inductor."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * l_h + (0.0 if math.isinf(q) else 2 * math.pi * F0 * l_h / q)


def _checked(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.ndim != 1 or y.shape != (len(f), 2, 2):
        raise MatchError(f"a two-port of shape {y.shape} for {f.shape} frequencies, not (n, 2, 2)")
    if not (np.isfinite(f).all() and np.isfinite(y).all()):
        raise MatchError("a NaN or an infinity in the frequencies or the two-port")
    return f, y


def core_admittance(f, z, lg0, ls0, rg, rs=RS, q=Q_IND):
    """The core's Y at (rfg, s1) from the network's measured Z there with the input in place (Lg0 and
    Rg in series to Rs at port 1, Ls0 at port 2)."""
    f, z = _checked(f, z)
    try:
        y = np.linalg.inv(z)
    except np.linalg.LinAlgError:
        raise MatchError("the measured Z at (rfg, s1) is singular") from None
    y[:, 0, 0] -= 1 / (rs + z_ind(f, lg0, q) + rg)
    y[:, 1, 1] -= 1 / z_ind(f, ls0, q)
    return y


def input_impedance(f, y, lg, ls, rg, q=Q_IND):
    """Z_in at rfin (without the source) for Lg and Ls before and below the core of admittance y."""
    f, y = _checked(f, y)
    z_core = 1 / (y[:, 0, 0] - y[:, 0, 1] * y[:, 1, 0] / (y[:, 1, 1] + 1 / z_ind(f, ls, q)))
    return z_core + rg + z_ind(f, lg, q)


def worst_s11_db(z_in, rs=RS):
    """The worst |S11| in dB of input impedances (any shape; the last axis is the band)."""
    gamma = np.abs((np.asarray(z_in) - rs) / (np.asarray(z_in) + rs))
    return 20 * np.log10(gamma.max(axis=-1))


def _grid_worst(fb, yb, rg, ls_values, lg_values, q, rs):
    """worst S11 (dB) on the grid, shape (len(ls), len(lg))."""
    out = np.empty((len(ls_values), len(lg_values)))
    zl = z_ind(fb[None, :], lg_values[:, None], q)
    for i, ls in enumerate(ls_values):
        z_core = 1 / (yb[:, 0, 0] - yb[:, 0, 1] * yb[:, 1, 0] / (yb[:, 1, 1] + 1 / z_ind(fb, ls, q)))
        out[i] = worst_s11_db(z_core[None, :] + rg + zl, rs)
    return out


def in_band(f, band=BAND):
    """The frequencies inside the band (its edges included, to a part in 1e9)."""
    f = np.asarray(f, dtype=float)
    return (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))


def best_match(f, y, rg, band=BAND, q=Q_IND, rs=RS, ls_range=LS_RANGE, lg_range=LG_RANGE):
    """(lg, ls, worst S11 in dB, at_edge): the least worst S11 over the band for the core's Y.

    at_edge: the best point lies on the edge of the search range (the match wants more than it
    allows). At least two band points are needed."""
    f, y = _checked(f, y)
    inside = in_band(f, band)
    if inside.sum() < 2:
        raise MatchError(f"fewer than two frequencies from {band[0]:.4g} to {band[1]:.4g} Hz")
    fb, yb = f[inside], y[inside]
    ls_v = np.geomspace(*ls_range, COARSE[0])
    lg_v = np.geomspace(*lg_range, COARSE[1])
    worst = _grid_worst(fb, yb, rg, ls_v, lg_v, q, rs)
    i, j = np.unravel_index(np.argmin(worst), worst.shape)
    at_edge = i in (0, len(ls_v) - 1) or j in (0, len(lg_v) - 1)
    ls, lg, best = ls_v[i], lg_v[j], worst[i, j]
    step_ls = (ls_range[1] / ls_range[0]) ** (2 / (COARSE[0] - 1))
    step_lg = (lg_range[1] / lg_range[0]) ** (2 / (COARSE[1] - 1))
    for _ in range(REFINE):
        ls_v = np.geomspace(max(ls / step_ls, ls_range[0]), min(ls * step_ls, ls_range[1]), 41)
        lg_v = np.geomspace(max(lg / step_lg, lg_range[0]), min(lg * step_lg, lg_range[1]), 41)
        worst = _grid_worst(fb, yb, rg, ls_v, lg_v, q, rs)
        i, j = np.unravel_index(np.argmin(worst), worst.shape)
        if worst[i, j] <= best:
            ls, lg, best = ls_v[i], lg_v[j], worst[i, j]
        step_ls, step_lg = step_ls ** 0.1, step_lg ** 0.1
    if not math.isfinite(best):
        raise MatchError(f"the worst S11 of the best match is {best!r}")
    return float(lg), float(ls), float(best), bool(at_edge)


def minimax_series_rlc(c, wt, band=BAND, rs=RS):
    """The closed-form answer for an ideal degenerated stage with lossless inductors and Rg = 0
    (Z_in = wT Ls + j w (Lg + Ls) + 1/(j w C)): (lg, ls, worst |S11| in dB) over the band."""
    w1, w2 = 2 * math.pi * band[0], 2 * math.pi * band[1]
    l_total = 1 / (c * w1 * w2)
    x_edge = (w2 - w1) / (c * w1 * w2)
    r = math.hypot(rs, x_edge)
    ls = r / wt
    gamma2 = ((r - rs) ** 2 + x_edge ** 2) / ((r + rs) ** 2 + x_edge ** 2)
    return l_total - ls, ls, 10 * math.log10(gamma2)
