"""Two-tone IIP3 of a synthetic cubic against its textbook value."""

import math

import numpy as np
import pytest

from wisla.errors import TwoToneError
from wisla.iip3 import dbm, iip3_dbm, two_tone

F1, F2 = 5.49e9, 5.51e9
A1, A3 = 10.0, -40.0            # y = a1 x + a3 x^3, compressive
A_IN = 0.01                     # per-tone input amplitude, 35 dB below the intercept


def record(amplitude, n=30000, seed=3):
    """The cubic driven by two tones, on uneven time steps like ngspice's."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, n)
    t = np.concatenate([[0.0], np.cumsum(steps)]) * (160e-9 / steps.sum())
    x = amplitude * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    return t, A1 * x + A3 * x ** 3


def test_tone_and_im3_amplitudes():
    t, y = record(A_IN)
    tones = two_tone(t, y, F1, F2)
    fund = A1 * A_IN + 9 / 4 * A3 * A_IN ** 3
    im3 = 3 / 4 * abs(A3) * A_IN ** 3
    assert tones.fund_lo == pytest.approx(abs(fund), rel=1e-3)
    assert tones.fund_hi == pytest.approx(abs(fund), rel=1e-3)
    assert tones.im3_lo == pytest.approx(im3, rel=1e-2)
    assert tones.im3_hi == pytest.approx(im3, rel=1e-2)


def test_iip3_of_cubic_within_0p2_db():
    t, y = record(A_IN)
    tones = two_tone(t, y, F1, F2)
    iip3 = iip3_dbm(dbm(A_IN), dbm(tones.fund_lo), dbm(tones.im3_lo))
    textbook = dbm(math.sqrt(4 / 3 * abs(A1 / A3)))
    assert iip3 == pytest.approx(textbook, abs=0.2)
    # an input amplitude off by a factor of 2 moves the answer by 6 dB
    assert abs(iip3_dbm(dbm(2 * A_IN), dbm(tones.fund_lo), dbm(tones.im3_lo)) - textbook) > 5.9


def test_dbm():
    assert dbm(1.0) == pytest.approx(10.0)              # 1 V peak in 50 ohm is 10 mW
    assert dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0)
    with pytest.raises(TwoToneError):
        dbm(0.0)


def test_bad_records_raise():
    t, y = record(A_IN)
    with pytest.raises(TwoToneError, match="shorter"):
        two_tone(t[:1000], y[:1000], F1, F2)
    y_bad = y.copy()
    y_bad[10] = np.nan
    with pytest.raises(TwoToneError, match="NaN"):
        two_tone(t, y_bad, F1, F2)
    with pytest.raises(TwoToneError, match="increasing"):
        two_tone(t[::-1], y, F1, F2)
    with pytest.raises(TwoToneError, match="below twice"):
        two_tone(t, y, F1, F2, fs_resample=8e9)
    with pytest.raises(TwoToneError, match="not below"):
        iip3_dbm(-30.0, -40.0, -30.0)
    with pytest.raises(TwoToneError, match="finite"):
        iip3_dbm(-30.0, -20.0, -math.inf)
