"""Step-response measures: known first- and second-order answers, and bad inputs."""
import math

import numpy as np
import pytest

from wisla.errors import MeasureError
from wisla.settle import overshoot, settle_time

T = np.linspace(0, 10e-6, 20001)


def first_order(tau, t0=1e-6, before=1.0, after=2.0):
    y = np.where(T < t0, before, after - (after - before) * np.exp(-(T - t0) / tau))
    return y


def second_order(zeta, wn=2 * math.pi * 2e6, t0=1e-6):
    s = np.clip(T - t0, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    y = 1 - np.exp(-zeta * wn * s) * (np.cos(wd * s) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * s))
    return np.where(T < t0, 0.0, y)


def test_first_order_settles_at_tau_ln_of_the_band():
    tau = 200e-9
    assert settle_time(T, first_order(tau), 1e-6, 9e-6, 2.0, 0.01) == pytest.approx(tau * math.log(50), rel=0.01)


def test_a_falling_step_settles_the_same_way():
    tau = 300e-9
    y = first_order(tau, before=2.0, after=1.0)
    assert settle_time(T, y, 1e-6, 9e-6, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_first_order_has_no_overshoot_either_way():
    assert overshoot(T, first_order(200e-9), 1e-6, 9e-6, 1.0, 2.0) == 0.0
    assert overshoot(T, first_order(200e-9, before=2.0, after=1.0), 1e-6, 9e-6, 2.0, 1.0) == 0.0


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_second_order_overshoot_is_the_textbook_one(zeta):
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoot(T, second_order(zeta), 1e-6, 9e-6, 0.0, 1.0) == pytest.approx(expected, abs=0.003)


def test_a_negative_step_overshoots_downwards():
    y = -second_order(0.5)
    assert overshoot(T, y, 1e-6, 9e-6, 0.0, -1.0) == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.003)


def test_unsettled_waveform_is_an_error_not_the_window_end():
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(T, first_order(5e-6), 1e-6, 9e-6, 2.0, 0.01)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards"])
def test_garbled_input_fails(bad):
    t, y = T.copy(), first_order(200e-9)
    if bad == "nan":
        y[5000] = np.nan
    elif bad == "short":
        y = y[:-1]
    else:
        t[100], t[101] = t[101], t[100]
    with pytest.raises(MeasureError):
        settle_time(t, y, 1e-6, 9e-6, 2.0, 0.01)


def test_window_outside_the_record_fails():
    with pytest.raises(MeasureError):
        overshoot(T, first_order(200e-9), 1e-6, 20e-6, 1.0, 2.0)
