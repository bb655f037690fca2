"""The function bench's tone amplitude: known answers, and inputs that must fail."""
import numpy as np
import pytest

from wisla import tone
from wisla.errors import TwoToneError


def record(a=0.3, f=5.5e9, dc=0.4, harmonic=0.05, t_end=10e-9):
    # unequal steps, as ngspice writes them
    t = np.cumsum(np.r_[0, np.random.default_rng(1).uniform(1e-12, 3e-12, 6000)])
    t = t[t <= t_end]
    return t, dc + a * np.sin(2 * np.pi * f * t + 0.7) + harmonic * np.sin(2 * np.pi * 2 * f * t)


def test_known_amplitude_with_dc_and_harmonic():
    t, v = record()
    assert tone.amplitude(t, v, 5.5e9, 6e-9, t[-1]) == pytest.approx(0.3, rel=2e-3)


def test_half_amplitude_reads_half():
    t, v = record(a=0.15)
    assert tone.amplitude(t, v, 5.5e9, 6e-9, t[-1]) == pytest.approx(0.15, rel=2e-3)


def test_other_frequency_is_not_counted():
    t, v = record(a=0.3, f=6.0e9, harmonic=0)
    assert tone.amplitude(t, v, 5.5e9, 6e-9, t[-1]) < 0.02


def test_window_outside_record_fails():
    t, v = record()
    with pytest.raises(TwoToneError):
        tone.amplitude(t, v, 5.5e9, 6e-9, 20e-9)


def test_nan_fails():
    t, v = record()
    v[100] = np.nan
    with pytest.raises(TwoToneError):
        tone.amplitude(t, v, 5.5e9, 6e-9, t[-1])
