"""S-parameters from two .ac runs, port order, Touchstone files, Rollett K,
and the worst value over a band."""

import numpy as np
import pytest

from conftest import CASES
from wisla import ngspice
from wisla.errors import PortOrderError, SweepError, TouchstoneError
from wisla.peak import fit_peak
from wisla.rawfile import read_raw, vector
from wisla.sparams import (band_worst, check_direction, from_two_runs, read_touchstone,
                           rollett, value_at, worst, write_touchstone)

Z0 = 50.0


def run_case(name, folder):
    """Run tests/cases/name.sp in folder and return its plots by raw file name."""
    ngspice.run((CASES / f"{name}.sp").read_text(), folder, name)
    return {raw.name: read_raw(raw) for raw in folder.glob("*.raw")}


def two_runs(plots):
    """S from the port voltages of the driven-at-1 and driven-at-2 copies."""
    f = vector(plots, "frequency")
    return f, from_two_runs(f, *(vector(plots, n) for n in ("p1f", "p2f", "p1r", "p2r")))


def s_from_abcd(a, b, c, d):
    """Textbook S of a two-port from its ABCD parameters, both ports in Z0."""
    den = a + b / Z0 + c * Z0 + d
    return np.moveaxis(np.array([[(a + b / Z0 - c * Z0 - d) / den, 2 * (a * d - b * c) / den],
                                 [2 / den, (-a + b / Z0 - c * Z0 + d) / den]]), -1, 0)


def test_series_rlc_matches_textbook(tmp_path):
    plots = run_case("series_rlc", tmp_path)
    r, l, c = 10.0, 20e-9, 40e-15
    for raw in ("series_rlc_bin.raw", "series_rlc_asc.raw"):
        f, S = two_runs(plots[raw])
        w = 2 * np.pi * f
        z = r + 1j * w * l + 1 / (1j * w * c)
        assert np.abs(S[:, 0, 0] - z / (z + 2 * Z0)).max() < 0.01
        assert np.abs(S[:, 1, 0] - 2 * Z0 / (z + 2 * Z0)).max() < 0.01
        assert np.abs(S[:, 1, 1] - S[:, 0, 0]).max() < 1e-9
        assert np.abs(S[:, 0, 1] - S[:, 1, 0]).max() < 1e-9
        f_res = 1 / (2 * np.pi * np.sqrt(l * c))
        assert f[np.argmax(np.abs(S[:, 1, 0]))] == pytest.approx(f_res, rel=0.005)
        peak = fit_peak(f, 20 * np.log10(np.abs(S[:, 1, 0])))
        assert peak.f == pytest.approx(f_res, rel=0.005)
        assert peak.db == pytest.approx(20 * np.log10(2 * Z0 / (r + 2 * Z0)), abs=0.05)


def test_asymmetric_network_and_swapped_runs(tmp_path):
    plots = run_case("rc_ell", tmp_path)["rc_ell.raw"]
    f, S = two_runs(plots)
    y = 2j * np.pi * f * 1e-12
    one = np.ones_like(y)
    truth = s_from_abcd(1 + 30 * y, 30 * one, y, one)       # series 30 ohm, then shunt 1 pF
    assert np.abs(S - truth).max() < 0.01
    assert np.abs(truth[:, 0, 0] - truth[:, 1, 1]).min() > 0.1   # the network is asymmetric
    p1f, p2f, p1r, p2r = (vector(plots, n) for n in ("p1f", "p2f", "p1r", "p2r"))
    swapped = from_two_runs(f, p2r, p1r, p2f, p1f)           # the runs given the wrong way
    assert np.abs(swapped[:, 0, 0] - truth[:, 1, 1]).max() < 0.01
    assert np.abs(swapped[:, 0, 0] - truth[:, 0, 0]).min() > 0.1


def test_each_voltage_lands_in_its_place():
    f = np.array([1e9, 2e9])
    # a non-reciprocal two-port: S11 = 0.2, S21 = 4, S12 = 0.05, S22 = -0.1, EMF 2 V
    S = from_two_runs(f, [1.2, 1.2], [4.0, 4.0], [0.05, 0.05], [0.9, 0.9], emf=2.0)
    assert np.allclose(S, [[0.2, 0.05], [4.0, -0.1]])
    with pytest.raises(SweepError, match="v2_fwd"):
        from_two_runs(f, [1, 1], [0, np.nan], [0, 0], [1, 1])
    with pytest.raises(SweepError, match="lengths differ"):
        from_two_runs(f, [1, 1, 1], [0, 0], [0, 0], [1, 1])


def amplifier(n=5, gain=4.0, reverse=0.05):
    """A made-up amplifier's S: S21 = gain, S12 = reverse, ports fairly matched."""
    f = np.linspace(5e9, 6e9, n)
    S = np.zeros((n, 2, 2), complex)
    S[:, 0, 0], S[:, 1, 1] = 0.2, 0.3j
    S[:, 1, 0], S[:, 0, 1] = gain * np.exp(-1j * f / 1e9), reverse
    return f, S


def test_check_direction_catches_swapped_ports():
    f, S = amplifier()
    check_direction(f, S, 5.5e9)
    swapped = S[:, ::-1, ::-1]                                  # port 1 <-> port 2
    with pytest.raises(PortOrderError, match="ports look swapped"):
        check_direction(f, swapped, 5.5e9)
    with pytest.raises(SweepError, match="outside"):
        check_direction(f, S, 7e9)


def test_touchstone_round_trip(tmp_path):
    f, S = amplifier(7)
    path = tmp_path / "amp.s2p"
    write_touchstone(path, f, S, comment_lines=["typical corner", "codes 7 and 3"])
    text = path.read_text()
    assert "# Hz S RI R 50" in text and "! typical corner" in text
    f2, S2, z0 = read_touchstone(path)
    assert z0 == 50.0 and np.allclose(f2, f, rtol=1e-12)
    assert np.allclose(S2, S, rtol=1e-10, atol=1e-12)
    assert S2[0, 1, 0] == pytest.approx(S[0, 1, 0])           # S21 stays S21


def test_touchstone_read_in_other_units(tmp_path):
    path = tmp_path / "db.s2p"
    path.write_text("# GHz S DB R 50\n5.0 -20 0 12 90 -30 0 -15 0\n5.5 -21 0 13 80 -31 0 -16 0\n")
    f, S, z0 = read_touchstone(path)
    assert f[1] == pytest.approx(5.5e9)
    assert abs(S[1, 1, 0]) == pytest.approx(10 ** (13 / 20))
    assert np.angle(S[0, 1, 0], deg=True) == pytest.approx(90)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]], "values"),
    (lambda lines: lines[:-2], "truncated"),
    (lambda lines: lines[:-1] + [lines[-1].replace("e", "x", 3)], "not a number"),
    (lambda lines: lines[:-1] + [lines[-1] + " 0.0"], "has 10 values"),
    (lambda lines: lines[:-2] + [lines[-1], lines[-2]], "increasing"),
    (lambda lines: lines[:-1] + [lines[-1].replace(lines[-1].split()[1], "nan", 1)], "NaN"),
    (lambda lines: [x for x in lines if x.startswith(("!", "#"))], "no data"),
])
def test_damaged_touchstone(tmp_path, damage, message):
    f, S = amplifier(6)
    good = tmp_path / "good.s2p"
    write_touchstone(good, f, S)
    bad = tmp_path / "bad.s2p"
    bad.write_text("\n".join(damage(good.read_text().splitlines())) + "\n")
    with pytest.raises(TouchstoneError, match=message):
        read_touchstone(bad)


def test_missing_touchstone(tmp_path):
    with pytest.raises(TouchstoneError, match="cannot read"):
        read_touchstone(tmp_path / "absent.s2p")


def test_rollett_known_cases():
    attenuator = np.array([[[0, 0.5], [0.5, 0]]], complex)    # matched 6 dB pad
    k, delta = rollett(attenuator)
    assert k[0] == pytest.approx((1 + 0.25 ** 2) / (2 * 0.25))  # 2.125
    assert delta[0] == pytest.approx(0.25)
    unstable = np.array([[[0.5, 0.5], [2.0, 0.5]]], complex)
    k, delta = rollett(unstable)
    assert k[0] == pytest.approx((1 - 0.25 - 0.25 + 0.75 ** 2) / (2 * 1.0)) and k[0] < 1
    assert delta[0] == pytest.approx(0.75)
    k, _ = rollett(np.array([[[0.1, 0], [3.0, 0.2]]], complex))  # unilateral
    assert k[0] == np.inf
    with pytest.raises(SweepError):
        rollett(np.array([[[np.nan, 0], [1, 0]]]))


def test_worst_is_order_free_and_strict():
    values = [3.0, -1.5, 2.0, 7.25]
    for kind, answer in (("min", -1.5), ("max", 7.25)):
        assert worst(values, kind) == answer == worst(values[::-1], kind)
    assert worst({"typical": 1.0, "slow_hot": 0.5}, "min") == 0.5
    for bad in ([], [1.0, np.nan]):
        with pytest.raises(SweepError):
            worst(bad, "min")
    with pytest.raises(SweepError, match="kind"):
        worst(values, "mean")


def test_value_at_and_band_worst():
    f = np.array([5.0e9, 5.4e9, 5.6e9, 6.0e9])
    y = np.array([-5.0, -12.0, -9.0, -3.0])
    assert value_at(f, y, 5.5e9) == pytest.approx(-10.5)
    assert value_at(f, y + 1j, 5.5e9) == pytest.approx(-10.5 + 1j)
    assert band_worst(f, y, 5.25e9, 5.75e9, "max") == pytest.approx(-6.75)   # at the low edge
    assert band_worst(f, y, 5.25e9, 5.75e9, "min") == -12.0
    with pytest.raises(SweepError, match="outside"):
        value_at(f, y, 4.9e9)
    with pytest.raises(SweepError, match="increasing"):
        value_at(f[::-1], y, 5.5e9)
    with pytest.raises(SweepError, match="complex"):
        band_worst(f, y + 1j, 5.25e9, 5.75e9, "max")
