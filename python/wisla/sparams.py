"""Two-port S-parameters from two ngspice .ac runs, Touchstone files, Rollett
stability and the worst value of a figure over a band."""

import math
import re
from pathlib import Path

import numpy as np
import skrf

from ._check import finite, increasing, same_length
from .errors import PortOrderError, SweepError, TouchstoneError


def from_two_runs(f, v1_fwd, v2_fwd, v1_rev, v2_rev, emf=1.0, z0=50.0):
    """S (n, 2, 2) of a two-port from its port voltages in two .ac runs.

    Run 'fwd' drives port 1 with a source of EMF `emf` behind z0 and ends port 2
    in z0; run 'rev' drives port 2 the same way. The incident wave at the driven
    port is emf/2, so
        S11 = 2 V1/emf - 1,  S21 = 2 V2/emf    (fwd)
        S22 = 2 V2/emf - 1,  S12 = 2 V1/emf    (rev)
    z0 is the reference of both ports and is named here for the reader only.
    """
    f = increasing(f, "frequency", SweepError)
    runs = [finite(v, what, SweepError, allow_complex=True) for v, what in
            ((v1_fwd, "v1_fwd"), (v2_fwd, "v2_fwd"), (v1_rev, "v1_rev"), (v2_rev, "v2_rev"))]
    for v, what in zip(runs, ("v1_fwd", "v2_fwd", "v1_rev", "v2_rev")):
        same_length(f, v, f"frequency and {what}", SweepError)
    if not (math.isfinite(emf) and emf != 0 and z0 > 0):
        raise SweepError(f"emf must be finite and non-zero, z0 positive (emf={emf}, z0={z0})")
    v1f, v2f, v1r, v2r = (np.asarray(v, dtype=complex) for v in runs)
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1f / emf - 1
    s[:, 1, 0] = 2 * v2f / emf
    s[:, 1, 1] = 2 * v2r / emf - 1
    s[:, 0, 1] = 2 * v1r / emf
    return s


def write_touchstone(path, f, S, z0=50, comment_lines=()):
    """Write a two-port .s2p file, '# Hz S RI R z0', S11 S21 S12 S22 on each line.

    A '! points N' comment records the number of frequencies, so that a file cut
    at a line boundary is caught when read back.
    """
    path = Path(path)
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port Touchstone file ends in .s2p")
    f = increasing(f, "frequency", TouchstoneError)
    S = _check_s(S, len(f), TouchstoneError)
    lines = [f"! {line}" for text in comment_lines for line in str(text).splitlines()]
    lines += [f"! points {len(f)}", f"# Hz S RI R {z0:g}"]
    for fk, s in zip(f, S):
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{fk:.12e} " + " ".join(f"{p.real:.12e} {p.imag:.12e}" for p in pairs))
    path.write_text("\n".join(lines) + "\n")


def read_touchstone(path):
    """Read a two-port .s2p file; return (f in Hz, S (n, 2, 2), z0).

    Raises TouchstoneError on a missing file, a non-numeric value, a line
    without 9 values, a frequency that does not increase, or fewer lines than
    its '! points N' comment says.
    """
    path = Path(path)
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as exc:
        raise TouchstoneError(f"{path}: cannot read Touchstone file ({exc.strerror})") from None
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: a two-port Touchstone file ends in .s2p")
    freqs = _check_touchstone_text(text, path)
    try:
        network = skrf.Network(str(path))
    except Exception as exc:  # scikit-rf raises many kinds; all mean a bad file
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({exc})") from None
    f, S = np.asarray(network.f, dtype=float), np.asarray(network.s, dtype=complex)
    z0 = np.asarray(network.z0)
    if S.shape != (len(freqs), 2, 2) or not np.all(z0 == z0.flat[0]):
        raise TouchstoneError(f"{path}: not a two-port with one reference impedance")
    if not np.allclose(f / f[-1], freqs / freqs[-1], rtol=1e-9, atol=0):
        raise TouchstoneError(f"{path}: frequencies read back differ")
    _check_s(S, len(f), TouchstoneError)
    return f, S, float(np.real(z0.flat[0]))


def _check_touchstone_text(text, path):
    """Check the data lines of a .s2p text; return its frequencies as written."""
    rows, declared = [], None
    for number, line in enumerate(text.splitlines(), 1):
        comment = line.partition("!")[2].strip()
        match = re.fullmatch(r"points\s+(\d+)", comment)
        if match:
            declared = int(match.group(1))
        data = line.partition("!")[0].strip()
        if not data or data.startswith(("#", "[")):
            continue
        fields = data.split()
        if len(fields) != 9:
            raise TouchstoneError(f"{path}: line {number} has {len(fields)} values, "
                                  f"a two-port line has 9 (truncated or garbled)")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise TouchstoneError(f"{path}: line {number} holds a value that is "
                                  f"not a number: {data[:60]!r}") from None
    if not rows:
        raise TouchstoneError(f"{path}: no data lines")
    if declared is not None and declared != len(rows):
        raise TouchstoneError(f"{path}: truncated or garbled: {len(rows)} data lines, "
                              f"its '! points' comment gives {declared}")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise TouchstoneError(f"{path}: holds a NaN or infinite value")
    return increasing(data[:, 0], f"{path}: frequency", TouchstoneError)


def _check_s(S, n, error):
    """Return S as a finite complex (n, 2, 2) array or raise `error`."""
    S = np.asarray(S, dtype=complex)
    if S.shape != (n, 2, 2):
        raise error(f"S must have shape ({n}, 2, 2), has {S.shape}")
    if not np.isfinite(S).all():
        raise error("S holds a NaN or infinite value")
    return S


def check_direction(f, S, f0):
    """Raise PortOrderError unless an amplifier's |S21| exceeds |S12| at f0."""
    f = increasing(f, "frequency", SweepError)
    S = _check_s(S, len(f), SweepError)
    s21 = value_at(f, np.abs(S[:, 1, 0]), f0)
    s12 = value_at(f, np.abs(S[:, 0, 1]), f0)
    if not s21 > s12:
        raise PortOrderError(f"ports look swapped: |S21| = {s21:.4g} does not exceed "
                             f"|S12| = {s12:.4g} at {f0:.6g} Hz")


def rollett(S):
    """Rollett's K and |D| of S (n, 2, 2), where D = S11 S22 - S12 S21 and
        K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|).
    A two-port is unconditionally stable where K > 1 and |D| < 1. Where S12 S21
    is zero (unilateral) K is +inf if its numerator is positive.
    """
    S = np.asarray(S, dtype=complex)
    if S.ndim != 3 or S.shape[1:] != (2, 2) or not np.isfinite(S).all():
        raise SweepError(f"S must be a finite (n, 2, 2) array, has shape {S.shape}")
    s11, s12, s21, s22 = S[:, 0, 0], S[:, 0, 1], S[:, 1, 0], S[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    denominator = 2 * abs(s12 * s21)
    if ((denominator == 0) & (numerator <= 0)).any():
        raise SweepError("Rollett K undefined: S12 S21 = 0 with a non-positive numerator")
    with np.errstate(divide="ignore"):
        k = np.where(denominator > 0, numerator / np.where(denominator > 0, denominator, 1),
                     np.inf)
    return k, abs(delta)


def worst(values, kind):
    """The least ('min') or greatest ('max') of values; raise on NaN or empty."""
    if isinstance(values, dict):
        values = list(values.values())
    arr = finite(np.ravel(np.asarray(values, dtype=float)), "values", SweepError)
    if kind == "min":
        return float(arr.min())
    if kind == "max":
        return float(arr.max())
    raise SweepError(f"kind must be 'min' or 'max', not {kind!r}")


def value_at(f, y, f0):
    """y at f0 by linear interpolation between the two nearest sweep points;
    complex y is interpolated in real and imaginary parts."""
    f = increasing(f, "frequency", SweepError)
    y = finite(y, "values", SweepError, allow_complex=True)
    same_length(f, y, "frequency and values", SweepError)
    if not (math.isfinite(f0) and f[0] <= f0 <= f[-1]):
        raise SweepError(f"{f0:.6g} Hz is outside the sweep {f[0]:.6g} to {f[-1]:.6g} Hz")
    if np.iscomplexobj(y):
        return complex(np.interp(f0, f, y.real), np.interp(f0, f, y.imag))
    return float(np.interp(f0, f, y))


def band_worst(f, y, f_lo, f_hi, kind):
    """The worst ('min' or 'max') of real y from f_lo to f_hi: the sweep points
    inside the band and the values interpolated at its two edges."""
    f = increasing(f, "frequency", SweepError)
    y = finite(y, "values", SweepError)
    same_length(f, y, "frequency and values", SweepError)
    if not f_lo < f_hi:
        raise SweepError(f"band {f_lo:.6g} to {f_hi:.6g} Hz is empty")
    edges = [value_at(f, y, f_lo), value_at(f, y, f_hi)]
    inside = y[(f >= f_lo) & (f <= f_hi)]
    return worst(np.concatenate([inside, edges]), kind)
