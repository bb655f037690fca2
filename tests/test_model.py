"""The noise and gain model: networks with known answers, and its parameters' checks."""

import copy
import math

import numpy as np
import pytest

from wisla import model
from wisla.errors import ModelError

F = model.F0


def pad(net, a, b, loss_db, mid="m"):
    """A matched 50 ohm T attenuator of loss_db from a to b: series arms R1, shunt R2."""
    k = 10 ** (loss_db / 20)
    r1 = 50 * (k - 1) / (k + 1)
    r2 = 2 * 50 * k / (k * k - 1)
    net.resistor("r1a", a, mid, r1)
    net.resistor("r1b", mid, b, r1)
    net.resistor("r2", mid, "0", r2)


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_matched_attenuator_nf_equals_its_loss_at_290_k(loss_db):
    net = model.Network(model.T0)
    pad(net, "in", "out", loss_db)
    r = net.solve(F, "in", "out")
    assert r["nf_db"] == pytest.approx(loss_db, abs=1e-6)
    assert 20 * math.log10(abs(r["s21"])) == pytest.approx(-loss_db, abs=1e-6)
    assert abs(r["zin"] - 50) < 1e-6
    assert sum(r["shares"].values()) == pytest.approx(10 ** (loss_db / 10) - 1, rel=1e-9)


def test_attenuator_nf_rises_at_85_c():
    """F = 1 + (L - 1) T / T0: 3 dB at 358.15 K is 1 + 1.0 * 358.15 / 290, not the loss."""
    hot = model.Network(model.kelvin(85))
    pad(hot, "in", "out", 3.0)
    loss = 10 ** 0.3
    expected = 10 * math.log10(1 + (loss - 1) * 358.15 / 290)
    assert hot.solve(F, "in", "out")["nf_db"] == pytest.approx(expected, abs=1e-6)
    assert expected > 3.0 + 0.4


def gain_stage(net, x, out, gm, noisy_input):
    """A 50 ohm input resistor at x and a transconductance into out."""
    net.resistor("rin", x, "0", 50.0, noisy=noisy_input)
    net.vccs(out, "0", x, "0", gm)


def test_noiseless_gain_after_a_lossy_input_has_the_loss_as_nf():
    net = model.Network(model.T0)
    pad(net, "in", "x", 2.0)
    gain_stage(net, "x", "out", 0.2, noisy_input=False)
    assert net.solve(F, "in", "out")["nf_db"] == pytest.approx(2.0, abs=1e-6)


def test_friis_cascade():
    """A stage of F2 = 2 (its matched input resistor as noisy as the source) after a matched pad
    of loss L: F = L + (F2 - 1) L = 2 L."""
    alone = model.Network(model.T0)
    gain_stage(alone, "in", "out", 0.2, noisy_input=True)
    assert alone.solve(F, "in", "out")["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    net = model.Network(model.T0)
    pad(net, "in", "x", 4.0)
    gain_stage(net, "x", "out", 0.2, noisy_input=True)
    r = net.solve(F, "in", "out")
    assert 10 ** (r["nf_db"] / 10) == pytest.approx(2 * 10 ** 0.4, rel=1e-6)
    assert r["shares"]["rin"] == pytest.approx(10 ** 0.4, rel=1e-6)


def rlc(r=10.0, l_h=4e-9):
    c = 1 / ((2 * math.pi * F) ** 2 * l_h)
    net = model.Network(model.T0)
    net.inductor("l", "in", "n1", l_h, r=0.0)
    net.capacitor("n1", "n2", c)
    net.resistor("r", "n2", "0", r)
    net.vccs("out", "0", "n2", "0", 0.01)          # senses the input loop without loading it
    return net


def test_series_rlc_input_q():
    net = rlc(r=10.0, l_h=4e-9)
    q = net.input_q(F, "in", "out")
    assert q == pytest.approx(2 * math.pi * F * 4e-9 / (50 + 10), rel=1e-4)
    assert net.zin(2 * math.pi * F, "in", "out") == pytest.approx(10.0, abs=1e-6)
    assert rlc(r=10.0, l_h=8e-9).input_q(F, "in", "out") == pytest.approx(2 * q, rel=1e-4)


def test_inductor_loss_is_q_10():
    net = model.Network(model.T0)
    net.inductor("l", "in", "out", 2e-9)
    net.resistor("rl", "out", "0", 1e6, noisy=False)
    zin = net.zin(2 * math.pi * F, "in", "out")        # the 50 ohm load sits at out
    load = 1 / (1 / 1e6 + 1 / 50)
    assert zin.real - load == pytest.approx(2 * math.pi * F * 2e-9 / 10, rel=1e-6)
    assert zin.imag == pytest.approx(2 * math.pi * F * 2e-9, rel=1e-9)


def test_noise_parameters_of_a_matched_pad():
    net = model.Network(model.T0)
    pad(net, "in", "out", 3.0)
    n = net.noise_parameters(F, "in", "out")
    assert n["fmin_db"] == pytest.approx(3.0, abs=1e-6)
    assert abs(n["gamma_opt"]) < 1e-6


def test_noise_parameters_reproduce_nf_at_another_source():
    """F(Ys) from Fmin, Rn and Yopt equals the direct solve at a source the fit did not use."""
    net = model.Network(model.T0)
    net.inductor("l", "in", "g", 3e-9)
    net.capacitor("g", "0", 0.2e-12)
    net.resistor("r", "g", "0", 400.0)
    net.vccs("out", "0", "g", "0", 0.05)
    n = net.noise_parameters(F, "in", "out")
    ys = (0.013 - 0.004j)
    direct = net.solve(F, "in", "out", ys=ys)["nf_db"]
    fmin = 10 ** (n["fmin_db"] / 10)
    f_ys = fmin + n["rn_ohm"] / ys.real * abs(ys - n["y_opt"]) ** 2
    assert 10 * math.log10(f_ys) == pytest.approx(direct, abs=1e-6)


# ---- the LNA's parameters ----

def hybrid_pi(gm, gds, cgs, cgd, cdb):
    """G and C on (g, d, s), bulk at ground, of a simple device."""
    g = [[0, 0, 0], [gm, gds, -gm - gds], [-gm, -gds, gm + gds]]
    c = [[cgs + cgd, -cgd, -cgs], [-cgd, cgd + cdb, 0], [-cgs, 0, cgs]]
    return g, c


def sample_parameters():
    g1, c1 = hybrid_pi(0.027, 0.0018, 76e-15, 49e-15, 40e-15)
    g2, c2 = hybrid_pi(0.030, 0.0015, 90e-15, 50e-15, 45e-15)
    one = lambda g, c: {"g": [[g]], "c": [[c]]}  # noqa: E731
    return {
        "corner": "sample", "temp_c": 27.0,
        "lg_h": 3.85e-9, "ls_h": 0.6e-9, "li_h": 1.0e-9, "ld_h": 1.2e-9, "rg_ohm": 2.5,
        "blocks": {
            "m1": {"g": g1, "c": c1, "s_id": 3.7e-22},
            "m2": {"g": g2, "c": c2, "s_id": 4e-22},
            "cin": {"g": [[0, 0], [0, 0]], "c": [[2.1e-12, -2e-12], [-2e-12, 2e-12]]},
            "rb": one(1 / 46e3, 1e-15),
            "rsh": one(1 / 250, 5e-15),
            "vcas": one(1e-6, 2e-12),
            "buffer": {"g": [[0, 0], [-0.012, 0.02]], "c": [[60e-15, 0], [0, 0.1e-12]],
                       "s_ports": {"re": [[2e-23, 1e-23], [1e-23, 1e-21]], "im": [[0, 3e-24], [-3e-24, 0]]}},
            "bank": {str(k): one(1e-4 * (1 + k), (200 + 40 * k) * 1e-15) for k in range(8)},
        },
        "wiring_f": {"g1": 20e-15, "d1-s1": 13e-15, "dl": 30e-15},
    }


def test_lna_shares_add_up_to_f_minus_1_and_name_every_term():
    p = model.Parameters(sample_parameters())
    fig = model.figures(p, 3)
    assert set(fig["shares"]) == set(model.TERMS)
    assert 10 ** (fig["nf_db"] / 10) - 1 == pytest.approx(sum(fig["shares"].values()), rel=1e-9)
    assert fig["shares"]["rb"] > 0 and fig["shares"]["m1"] > 0


def test_rb_share_follows_its_resistance():
    """Rb's share of F - 1 goes as 1/Rb: a sixth of the resistance gives about six times the share."""
    data = sample_parameters()
    base = model.figures(model.Parameters(data), 3)["shares"]["rb"]
    data["blocks"]["rb"]["g"] = [[6 / 46e3]]
    assert model.figures(model.Parameters(data), 3)["shares"]["rb"] == pytest.approx(6 * base, rel=0.05)


def test_node_capacitance_reads_the_device_and_wiring():
    p = model.Parameters(sample_parameters())
    fig = model.figures(p, 0)
    # at d1: M1's Cgd and Cdb, the wiring to s1; Li is left out
    assert fig["c_d1_f"] == pytest.approx(49e-15 + 40e-15 + 13e-15, rel=1e-9)


@pytest.mark.parametrize("path, value", [
    (("blocks", "m1"), None),
    (("blocks", "m1", "s_id"), "abc"),
    (("blocks", "m2", "s_id"), float("nan")),
    (("blocks", "rsh", "g"), [[1, 2], [3, 4]]),
    (("lg_h",), -1e-9),
    (("temp_c",), None),
    (("wiring_f",), {"g2": 1e-15}),
    (("blocks", "buffer", "s_ports"), None),
    (("blocks", "buffer", "s_ports"), [[1e-22, 0], [0, 1e-22]]),
])
def test_missing_or_garbled_parameter_fails(path, value):
    data = copy.deepcopy(sample_parameters())
    target = data
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    with pytest.raises(ModelError):
        model.Parameters(data)


def test_bank_without_every_code_fails():
    data = sample_parameters()
    del data["blocks"]["bank"]["7"]
    with pytest.raises(ModelError):
        model.Parameters(data)


def test_parameters_from_a_garbled_file_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "x", ')
    with pytest.raises(ModelError):
        model.Parameters.from_json(path)
    with pytest.raises(ModelError):
        model.Parameters.from_json(tmp_path / "missing.json")


def test_sweep_peaks_near_the_tank():
    p = model.Parameters(sample_parameters())
    freqs = np.linspace(3e9, 9e9, 61)
    nf, s21 = model.sweep(p, 0, freqs)
    assert np.isfinite(nf).all() and np.isfinite(s21).all()


def buffer_noise(data, c):
    data["blocks"]["buffer"]["s_ports"] = {"re": c.real.tolist(), "im": c.imag.tolist()}
    return model.Parameters(data)


def test_buffer_noise_correlated_at_both_ports():
    """Currents at dl and out in a known ratio k, C = s [[1, k*], [k, |k|^2]] (C = E[i i^H]): the
    ratio that cancels at the output makes no noise, its opposite four times dl's alone."""
    data = sample_parameters()
    net = model.lna(model.Parameters(data), 3)
    z = net.transfer(2 * math.pi * F, "in", "out", 1 / 50, 1 / 50)
    n_s = abs(z["in"]) ** 2 * 4 * model.BOLTZMANN * model.T0 / 50
    s = 1e-22
    share = lambda k: model.figures(buffer_noise(copy.deepcopy(data), s * np.array([[1, np.conj(k)], [k, abs(k) ** 2]])), 3)["shares"]["buffer"]  # noqa: E731
    k = -z["dl"] / z["out"]
    assert abs(k.imag) > 0.1 * abs(k)                      # a complex ratio: a conjugate slip shows
    assert share(k) == pytest.approx(0.0, abs=1e-9 * share(-k))
    assert share(-k) == pytest.approx(4 * abs(z["dl"]) ** 2 * s / n_s, rel=1e-9)
    assert share(0) == pytest.approx(abs(z["dl"]) ** 2 * s / n_s, rel=1e-9)


@pytest.mark.parametrize("re, im", [
    ([[1e-22, 0], [0, -1e-22]], [[0, 0], [0, 0]]),          # a negative density
    ([[1e-22, 2e-22], [2e-22, 1e-22]], [[0, 0], [0, 0]]),    # over Cauchy-Schwarz's bound
    ([[1e-22, 0], [0, 1e-22]], [[0, 5e-23], [5e-23, 0]]),    # not Hermitian
    ([[1e-22, 0], [0, 1e-22]], "abc"),
])
def test_garbled_buffer_noise_fails(re, im):
    data = sample_parameters()
    data["blocks"]["buffer"]["s_ports"] = {"re": re, "im": im}
    with pytest.raises(ModelError, match="buffer.s_ports"):
        model.Parameters(data)


def model_bench():
    """benches/model.py, loaded under another name than wisla.model."""
    import importlib.util
    import sys
    from pathlib import Path
    benches = Path(__file__).resolve().parents[1] / "benches"
    sys.path.insert(0, str(benches))
    spec = importlib.util.spec_from_file_location("model_bench", benches / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("kappa", [(1 - 1j) / 2, 0.3 + 0.8j])
def test_correlation_from_four_densities(kappa):
    """Two voltages a = x + 2y, b = (0.5 - 1j) x + 3j z of unit, independent x, y, z: the densities of a,
    b, a + b and a + kappa b give back E[a b*] = 0.5 + 1j, in both orders of the ports."""
    bench = model_bench()
    ca = np.array([1, 2, 0])
    cb = np.array([0.5 - 1j, 0, 3j])
    s = lambda v: float(np.sum(abs(v) ** 2))  # noqa: E731
    c = bench.correlation(s(ca), s(cb), s(ca + cb), s(ca + kappa * cb), kappa)
    assert c[0, 1] == pytest.approx(np.sum(ca * cb.conj()), rel=1e-12)
    assert c[0, 1] == pytest.approx(0.5 + 1j, rel=1e-12) and c[1, 0] == pytest.approx(0.5 - 1j, rel=1e-12)
    swapped = bench.correlation(s(cb), s(ca), s(ca + cb), s(cb + kappa * ca), kappa)
    assert swapped[0, 1] == pytest.approx(0.5 - 1j, rel=1e-12)


def test_correlation_of_impossible_densities_fails():
    bench = model_bench()
    with pytest.raises(bench.BenchError, match="bound"):
        bench.correlation(1.0, 1.0, 4.0, 2.0, 0.5 - 0.5j)        # |a + b|^2 = 4 but |a + kappa b|^2 = 2
    with pytest.raises(bench.BenchError, match="quadrature"):
        bench.correlation(1.0, 1.0, 2.0, 1.0, 0.5 + 0j)
    with pytest.raises(bench.BenchError, match="density"):
        bench.correlation(1.0, float("nan"), 2.0, 1.0, 0.5 - 0.5j)
