"""The cascode node's capacitance and its resonance with Li (python/wisla/node.py, the rf bench's s2 figures)."""
import math

import numpy as np
import pytest

from wisla import MeasureError, node

F = np.linspace(5.15e9, 5.85e9, 15)
W = 2 * np.pi * F


def probe(c_node, g_node, l_branch, r_branch, z_far=0.0):
    """Voltages of a node (C and G to ground) fed by 1 A, with a branch L + R to a far node whose own
    impedance to ground is z_far: the circuit that the rf bench probes, solved by hand."""
    z_b = 1j * W * l_branch + r_branch
    y_node = g_node + 1j * W * c_node
    y_branch = 1 / (z_b + z_far)
    v = 1 / (y_node + y_branch)
    v_far = v * z_far / (z_b + z_far)
    return v, v_far, z_b


def test_known_capacitance_with_the_branch_taken_out():
    v, v_far, z_b = probe(470e-15, 0.04, 1.5e-9, 5.2, z_far=30 + 20j)
    assert node.capacitance(F, 1.0, v, v_far, z_b, 5.5e9) == pytest.approx(470e-15, rel=1e-9)


def test_two_capacitances_in_both_orders_are_told_apart():
    small, large = probe(300e-15, 0.02, 1.5e-9, 5.2), probe(600e-15, 0.02, 1.5e-9, 5.2)
    assert node.capacitance(F, 1.0, *small, 5.5e9) == pytest.approx(300e-15, rel=1e-9)
    assert node.capacitance(F, 1.0, *large, 5.5e9) == pytest.approx(600e-15, rel=1e-9)


def test_branch_left_in_is_caught():
    """Forgetting to take Li's current out (z_branch far too large) leaves Li's admittance in: at 5.5 GHz
    1.5 nH outweighs 470 fF, so the node reads inductive and the measure fails."""
    v, v_far, z_b = probe(470e-15, 0.04, 1.5e-9, 5.2)
    with pytest.raises(MeasureError):
        node.capacitance(F, 1.0, v, v_far, np.full_like(z_b, 1e12), 5.5e9)


def test_swapped_node_and_far_voltages_are_caught():
    """With the branch's two ends swapped, the branch current enters instead of leaving: C comes out wrong by far."""
    v, v_far, z_b = probe(470e-15, 0.04, 1.5e-9, 5.2, z_far=30 + 20j)
    try:
        wrong = node.capacitance(F, 1.0, v_far, v, z_b, 5.5e9)
    except MeasureError:
        return
    assert abs(wrong / 470e-15 - 1) > 0.5


def test_an_inductive_node_is_an_error():
    """A node whose own admittance is an inductor to ground (no capacitance) is no node to resonate."""
    y_node = 0.01 + 1 / (1j * W * 2e-9)
    v = 1 / y_node
    with pytest.raises(MeasureError):
        node.capacitance(F, 1.0, v, np.zeros_like(v), np.full_like(v, 1e15), 5.5e9)


def test_garbled_inputs_fail():
    v, v_far, z_b = probe(470e-15, 0.04, 1.5e-9, 5.2)
    with pytest.raises(MeasureError):
        node.capacitance(F[:-1], 1.0, v, v_far, z_b, 5.5e9)
    bad = v.copy()
    bad[3] = np.nan
    with pytest.raises(MeasureError):
        node.capacitance(F, 1.0, bad, v_far, z_b, 5.5e9)
    with pytest.raises(MeasureError):
        node.capacitance(F, 1.0, np.zeros_like(v), v_far, z_b, 5.5e9)
    with pytest.raises(MeasureError):
        node.capacitance(F, 1.0, v, v_far, z_b, 7.0e9)


def test_resonance_known_and_factor_two():
    f = node.resonance(1.568e-9, 534e-15)
    assert f == pytest.approx(1 / (2 * math.pi * math.sqrt(1.568e-9 * 534e-15)))
    assert 5.45e9 < f < 5.55e9
    assert node.resonance(4 * 1.568e-9, 534e-15) == pytest.approx(f / 2)
    with pytest.raises(MeasureError):
        node.resonance(0.0, 534e-15)
    with pytest.raises(MeasureError):
        node.resonance(1e-9, -1e-15)
