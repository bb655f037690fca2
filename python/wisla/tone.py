"""The amplitude of one tone in a transient record (the function bench's gain)."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from ._check import finite, increasing, same_length
from .errors import TwoToneError

SAMPLES_PER_PERIOD = 32


def amplitude(t, v, f, t0, t1):
    """Peak amplitude of the sine at f in v(t) over the whole periods that fit in [t0, t1].

    v is resampled uniformly (cubic spline; ngspice's steps are not uniform) at
    SAMPLES_PER_PERIOD points a period and projected on cos and sin over a whole number of
    periods, so that DC and the harmonics of f drop out: A = 2 |mean(v exp(-j 2 pi f t))|.
    """
    t = increasing(t, "time", TwoToneError)
    v = finite(v, "signal", TwoToneError)
    same_length(t, v, "time and signal", TwoToneError)
    if not (f > 0 and t1 > t0):
        raise TwoToneError(f"need f > 0 and t1 > t0 (f={f}, t0={t0}, t1={t1})")
    if t0 < t[0] or t1 > t[-1] * (1 + 1e-12):
        raise TwoToneError(f"window {t0:.4g} to {t1:.4g} s lies outside the record {t[0]:.4g} to {t[-1]:.4g} s")
    periods = math.floor((t1 - t0) * f * (1 + 1e-9))
    if periods < 1:
        raise TwoToneError(f"window {t1 - t0:.4g} s is shorter than one period of {f:.4g} Hz")
    n = periods * SAMPLES_PER_PERIOD
    times = t1 - periods / f + np.arange(n) * (1 / (f * SAMPLES_PER_PERIOD))
    return float(2 * abs(np.mean(CubicSpline(t, v)(times) * np.exp(-2j * np.pi * f * times))))
