"""Noise figure from an ngspice .noise analysis."""

import numpy as np

from ._check import finite, same_length
from .errors import NoiseError

BOLTZMANN = 1.380649e-23  # J/K


def nf_db(f, inoise_density, rs=50.0, t0=290.0):
    """Noise figure in dB at each frequency of a .noise sweep.

    The deck's source resistor rs is noiseless (noisy=0), so its inoise_spectrum
    (V/sqrt(Hz), referred to the source EMF) holds every other device's noise,
    and the source's own noise at t0 is 4 k t0 rs:
        F = 1 + inoise^2 / (4 k t0 rs),   NF = 10 log10(F).
    A load that is not part of the two-port must be noiseless too.
    """
    f = finite(f, "frequency", NoiseError)
    density = finite(inoise_density, "inoise density", NoiseError)
    same_length(f, density, "frequency and inoise density", NoiseError)
    if (density < 0).any():
        raise NoiseError(f"inoise density is negative at {f[np.argmax(density < 0)]:.6g} Hz")
    if not (rs > 0 and t0 > 0):
        raise NoiseError(f"rs and t0 must be positive (rs={rs}, t0={t0})")
    factor = 1 + density ** 2 / (4 * BOLTZMANN * t0 * rs)
    return 10 * np.log10(factor)
