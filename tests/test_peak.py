"""The S21 peak by the production trim procedure."""

import numpy as np
import pytest

from wisla.errors import PeakError
from wisla.peak import fit_peak, s21_peak

F = np.linspace(5.0e9, 6.0e9, 101)


def resonance(f0, q=8.0, gain_db=15.0):
    """|S21| in dB of a single-tuned stage peaking at f0."""
    x = q * (F / f0 - f0 / F)
    return gain_db - 10 * np.log10(1 + x ** 2)


def test_clean_peak():
    peak = fit_peak(F, resonance(5.437e9))
    assert peak.f == pytest.approx(5.437e9, rel=1e-3)
    assert peak.db == pytest.approx(15.0, abs=0.05)
    assert s21_peak(F, resonance(5.437e9)) == peak.f


def test_broad_noisy_peak_vertex_near_true_peak():
    rng = np.random.default_rng(7)
    noisy = resonance(5.52e9, q=3.0) + rng.normal(0, 0.05, F.size)
    f_peak = s21_peak(F, noisy)
    assert abs(f_peak - 5.52e9) < 20e6
    assert abs(F[np.argmax(noisy)] - 5.52e9) > abs(f_peak - 5.52e9)   # better than the argmax


@pytest.mark.parametrize("f0", [4.9e9, 6.2e9])
def test_maximum_at_either_end_raises(f0):
    with pytest.raises(PeakError, match="end of the sweep"):
        s21_peak(F, resonance(f0))


def test_too_few_points_near_the_maximum_raises():
    y = np.full(F.size, 0.0)
    y[50] = 10.0
    y[51] = 9.5
    with pytest.raises(PeakError, match="needs 3"):
        s21_peak(F, y)


def test_nan_raises():
    y = resonance(5.5e9)
    y[30] = np.nan
    with pytest.raises(PeakError, match="NaN"):
        s21_peak(F, y)
