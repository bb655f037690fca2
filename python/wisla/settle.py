"""Step responses: when a waveform settles into a band about its final value, and its overshoot."""

import numpy as np

from ._check import finite, increasing, same_length
from .errors import MeasureError


def _window(t, y, t0, t1):
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    same_length(t, y, "time and waveform", MeasureError)
    finite(t, "time", MeasureError)
    finite(y, "waveform", MeasureError)
    increasing(t, "time", MeasureError)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 10:
        raise MeasureError(f"fewer than 10 points from {t0:g} to {t1:g} s")
    return t[keep], y[keep]


def settle_time(t, y, t0, t1, final, band):
    """Time from t0 until y last enters, and then stays in, final*(1 -+ band) within [t0, t1].

    A waveform still outside the band at t1 has not settled: that is an error, not t1.
    """
    if band <= 0 or final == 0:
        raise MeasureError("the band and the final value must be non-zero")
    tw, yw = _window(t, y, t0, t1)
    outside = np.abs(yw - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError(f"not settled within {band:.1%} of {final:g} by {t1:g} s (last value {yw[-1]:g})")
    if not outside.any():
        return 0.0
    last_out = np.nonzero(outside)[0][-1]
    return float(tw[last_out + 1] - t0)


def overshoot(t, y, t0, t1, before, after):
    """The largest excursion past `after`, in the step's direction, over the step (after - before).

    0 for a response that never passes its final value; 1 for one that goes twice as far.
    """
    step = after - before
    if step == 0:
        raise MeasureError("a step of zero has no overshoot")
    _, yw = _window(t, y, t0, t1)
    past = (yw - after) / step
    return float(max(past.max(), 0.0))
