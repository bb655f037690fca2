"""A node's capacitance with one branch taken out, from a test current (the cascode node s2 without Li).

A quiet test current i_test (ac) flows into the node; the branch to a far node (Li to d1) carries
(v_node - v_far)/z_branch out of it; what is left flows into the node's own admittance:
    Y = (i_test - (v_node - v_far)/z_branch) / v_node,    C = Im(Y(f0)) / (2 pi f0).
The inductance that resonates C at f0 is 1/((2 pi f0)^2 C), and an inductance L resonates it at
1/(2 pi sqrt(L C)).
"""
import math

import numpy as np

from . import MeasureError, sparams


def capacitance(f, i_test, v_node, v_far, z_branch, f0):
    """C of the node at f0 (interpolated between sweep points). A node whose admittance is not
    capacitive there, a zero or non-finite voltage, or vectors of unequal length are errors."""
    f = np.asarray(f, dtype=float)
    v_node, v_far, z_branch = (np.asarray(x, dtype=complex) for x in (v_node, v_far, z_branch))
    if not (f.ndim == 1 and f.shape == v_node.shape == v_far.shape == z_branch.shape and len(f) >= 2):
        raise MeasureError("frequency, node voltages and branch impedance must be vectors of one length")
    if not (np.isfinite(v_node).all() and np.isfinite(v_far).all() and np.isfinite(z_branch).all()):
        raise MeasureError("a node voltage or the branch impedance is not finite")
    if np.any(v_node == 0) or np.any(z_branch == 0):
        raise MeasureError("the node's voltage or the branch's impedance is zero: no admittance")
    y = (i_test - (v_node - v_far) / z_branch) / v_node
    c = sparams.value_at(f, y.imag, f0) / (2 * math.pi * f0)
    if not c > 0:
        raise MeasureError(f"the node's admittance at {f0 / 1e9:g} GHz is not capacitive (C = {c:.3g} F)")
    return c


def resonance(l, c):
    """Where an inductance l resonates a capacitance c: 1/(2 pi sqrt(l c)), Hz."""
    if not (l > 0 and c > 0):
        raise MeasureError(f"no resonance of L = {l!r} H with C = {c!r} F")
    return 1 / (2 * math.pi * math.sqrt(l * c))
