"""Input checks shared by the measurement modules."""

import numpy as np


def finite(values, what, error, allow_complex=False):
    """Return values as a 1-D numpy array, raising `error` if empty or not finite."""
    try:
        arr = np.asarray(values)
        if np.iscomplexobj(arr) and not allow_complex:
            raise error(f"{what}: complex where real values are expected")
        arr = arr.astype(complex if np.iscomplexobj(arr) else float)
    except (TypeError, ValueError) as exc:
        raise error(f"{what}: not numeric ({exc})") from None
    if arr.ndim != 1:
        raise error(f"{what}: expected a 1-D sweep, got shape {arr.shape}")
    if arr.size == 0:
        raise error(f"{what}: empty")
    bad = ~np.isfinite(arr)
    if bad.any():
        raise error(f"{what}: {int(bad.sum())} NaN or infinite value(s), "
                    f"first at index {int(np.argmax(bad))}")
    return arr


def increasing(values, what, error):
    """Return values as a finite 1-D array, raising unless strictly increasing."""
    arr = finite(values, what, error)
    steps = np.diff(arr)
    if (steps <= 0).any():
        i = int(np.argmax(steps <= 0))
        raise error(f"{what}: not strictly increasing at index {i + 1} "
                    f"({arr[i]!r} then {arr[i + 1]!r})")
    return arr


def same_length(a, b, what, error):
    """Raise `error` unless the two sweeps have the same length."""
    if len(a) != len(b):
        raise error(f"{what}: lengths differ ({len(a)} and {len(b)})")
