"""Two-tone third-order intercept from a transient record."""

import math
from collections import namedtuple

import numpy as np
from scipy.interpolate import CubicSpline

from ._check import finite, increasing, same_length
from .errors import TwoToneError

Tones = namedtuple("Tones", "fund_lo fund_hi im3_lo im3_hi")

SAMPLES_PER_PERIOD = 16   # default resampling rate, per period of the upper tone
MAX_DIFF_PERIODS = 1000   # longest search for a window holding whole tone periods


def two_tone(t, v, f1, f2, fs_resample=None):
    """Sine amplitudes of the tones f1 < f2 and of the IM3 products 2f1-f2 and
    2f2-f1 in the record v(t).

    The window is the end of the record, the longest that holds a whole number
    of periods of the difference frequency f2-f1 and of both tones, so every
    product falls on an FFT bin with no leakage. ngspice's time steps are not
    uniform, so v is first resampled uniformly (cubic spline) at fs_resample
    (default SAMPLES_PER_PERIOD samples per period of f2). Amplitude of bin k
    of an N-point FFT X: 2 |X[k]| / N.
    """
    t = increasing(t, "time", TwoToneError)
    v = finite(v, "signal", TwoToneError)
    same_length(t, v, "time and signal", TwoToneError)
    f1, f2 = sorted((float(f1), float(f2)))
    if not (f1 > 0 and f2 > f1 and 2 * f1 - f2 > 0):
        raise TwoToneError(f"tones must satisfy 0 < 2f1-f2 < f1 < f2 (f1={f1}, f2={f2})")
    period = _common_period(f1, f2)
    windows = math.floor((t[-1] - t[0]) / period * (1 + 1e-12))
    if windows < 1:
        raise TwoToneError(f"record of {t[-1] - t[0]:.4g} s is shorter than one common "
                           f"period of the tones ({period:.4g} s)")
    length = windows * period
    fs = fs_resample or SAMPLES_PER_PERIOD * f2
    n = int(math.ceil(length * fs))
    bins = {name: round(freq * length) for name, freq in
            zip(Tones._fields, (f1, f2, 2 * f1 - f2, 2 * f2 - f1))}
    if max(bins.values()) >= n / 2:
        raise TwoToneError(f"resampling rate {n / length:.4g} Hz is below twice "
                           f"the highest product {2 * f2 - f1:.4g} Hz")
    times = t[-1] - length + np.arange(n) * (length / n)
    spectrum = np.fft.rfft(CubicSpline(t, v)(times)) / n
    return Tones(**{name: float(2 * abs(spectrum[k])) for name, k in bins.items()})


def _common_period(f1, f2):
    """The shortest whole number of difference periods that also holds a whole
    number of periods of f1 (and so of f2)."""
    diff_period = 1 / (f2 - f1)
    for p in range(1, MAX_DIFF_PERIODS + 1):
        cycles = f1 * p * diff_period
        if abs(cycles - round(cycles)) < 1e-6 * max(1.0, cycles):
            return p * diff_period
    raise TwoToneError(f"f1 = {f1} Hz and f2 = {f2} Hz share no period within "
                       f"{MAX_DIFF_PERIODS} periods of their difference")


def dbm(amplitude, rl=50.0):
    """Power in dBm of a sine of peak amplitude A in rl: 10 log10(A^2 / (2 rl) / 1 mW)."""
    if not (math.isfinite(amplitude) and amplitude > 0 and rl > 0):
        raise TwoToneError(f"amplitude must be finite and positive (A={amplitude}, rl={rl})")
    return 10 * math.log10(amplitude ** 2 / (2 * rl) / 1e-3)


def iip3_dbm(pin_dbm, p_fund_dbm, p_im3_dbm):
    """Input third-order intercept: pin + (p_fund - p_im3) / 2, all in dBm."""
    values = (pin_dbm, p_fund_dbm, p_im3_dbm)
    if not all(math.isfinite(x) for x in values):
        raise TwoToneError(f"IIP3 needs finite powers (pin, fund, im3 = {values})")
    if not p_fund_dbm > p_im3_dbm:
        raise TwoToneError(f"IM3 ({p_im3_dbm:.2f} dBm) is not below the tone "
                           f"({p_fund_dbm:.2f} dBm): not a small-signal two-tone test")
    return pin_dbm + (p_fund_dbm - p_im3_dbm) / 2
