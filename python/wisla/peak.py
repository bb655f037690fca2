"""The S21 peak by the production trim procedure."""

from collections import namedtuple

import numpy as np

from ._check import finite, increasing, same_length
from .errors import PeakError

Peak = namedtuple("Peak", "f db")

WINDOW_DB = 1.0  # points within this much of the maximum take part in the fit


def s21_peak(f, s21_db):
    """The frequency of the S21 peak by the production trim procedure (see fit_peak)."""
    return fit_peak(f, s21_db).f


def fit_peak(f, s21_db):
    """The S21 peak (frequency, dB): the vertex of the least-squares parabola
    through the points within 1 dB of the maximum.

    A maximum at either end of the sweep is not a peak; fewer than 3 points in
    the window, a parabola that does not open downwards, or a vertex outside
    the window's frequencies raise PeakError.
    """
    f = increasing(f, "frequency", PeakError)
    y = finite(s21_db, "S21 in dB", PeakError)
    same_length(f, y, "frequency and S21", PeakError)
    top = int(np.argmax(y))
    if top in (0, len(y) - 1):
        end = "low" if top == 0 else "high"
        raise PeakError(f"S21 is greatest at the {end} end of the sweep "
                        f"({f[top]:.6g} Hz): no peak inside it")
    near = y >= y[top] - WINDOW_DB
    if near.sum() < 3:
        raise PeakError(f"only {int(near.sum())} point(s) within {WINDOW_DB} dB of the "
                        f"maximum at {f[top]:.6g} Hz; a parabola needs 3")
    fc, span = f[top], f[near].max() - f[near].min()
    x = (f[near] - fc) / span                  # centred and scaled for conditioning
    a, b, c = np.polyfit(x, y[near], 2)
    if not a < 0:
        raise PeakError(f"the parabola through the points near {fc:.6g} Hz "
                        f"does not open downwards")
    x_peak = -b / (2 * a)
    f_peak = fc + x_peak * span
    if not f[near].min() <= f_peak <= f[near].max():
        raise PeakError(f"the parabola's vertex {f_peak:.6g} Hz lies outside the "
                        f"points it was fitted to")
    return Peak(float(f_peak), float(c - b * b / (4 * a)))
