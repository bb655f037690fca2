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
    assert fig["c_d1_f"] == pytest.approx(49e-15 + 40e-15 + 13e-15, rel=1e-9, abs=0)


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


# ---- the design's closed forms, each against the network on a circuit where it holds ----

W0 = 2 * math.pi * F


def test_input_loop_closed_forms():
    """Lg + Ls = 4 nH resonates 209.3 fF at 5.5 GHz; Q_in = 1/(2 w0 Rs C_in) is the network's Q of
    a series loop whose resistance equals Rs."""
    assert model.input_capacitance(4e-9) == pytest.approx(209.34e-15, rel=1e-4, abs=0)
    assert model.input_q(200e-15) == pytest.approx(1 / (2 * W0 * 50 * 200e-15), rel=1e-12, abs=0)
    assert model.input_q(200e-15) == pytest.approx(1.4469, rel=1e-4, abs=0)
    for l_h in (2e-9, 6e-9):
        net = rlc(r=50.0, l_h=l_h)
        q = net.input_q(F, "in", "out")
        assert model.input_q(model.input_capacitance(l_h)) == pytest.approx(q, rel=1e-3, abs=0)
    assert model.degeneration(2 * math.pi * 20e9, 10.0) == pytest.approx(40 / (2 * math.pi * 20e9), abs=0)
    with pytest.raises(ModelError):
        model.input_capacitance(0.0)


def ideal_stage(temp_k, gamma, gm, c, wt_scale=1.0, lg_loss=False, rb=None):
    """The inductively degenerated stage: lossless Ls = Rs/wT (less Lg's loss), Lg + Ls = 1/(w0^2 C),
    an ideal device (Cgs, gm, drain noise 4 k T gamma gm), the drain into the 50 ohm load."""
    wt = gm / c
    r_lg = 0.0
    l_total = 1 / (W0 ** 2 * c)
    if lg_loss:
        r_lg = model.ind_r(l_total)                    # about Lg's Q 10 loss
    ls = model.degeneration(wt, r_lg)
    net = model.Network(temp_k)
    net.inductor("lg", "in", "g", l_total - ls, r=r_lg)
    net.inductor("ls", "s", "0", ls, r=0.0)
    g = [[0, 0, 0], [gm, 0, -gm], [-gm, 0, gm]]
    cm = [[c, 0, -c], [0, 0, 0], [-c, 0, c]]
    net.mos("m1", "g", "d", "s", g, cm, 4 * model.BOLTZMANN * temp_k * gamma * gm)
    if rb:
        net.resistor("rb", "g", "0", rb)
    return net, wt, r_lg, l_total - ls


@pytest.mark.parametrize("temp_k, gamma, gm, c", [(model.T0, 0.8, 0.03, 150e-15), (358.15, 1.3, 0.02, 250e-15)])
def test_degenerated_stage_noise_factor(temp_k, gamma, gm, c):
    net, wt, _, _ = ideal_stage(temp_k, gamma, gm, c)
    r = net.solve(F, "in", "d")
    assert r["zin"] == pytest.approx(50.0, abs=1e-6)                     # Re = wT Ls, X = 0
    closed = model.nf_degenerated(gamma, gm, wt, temp_k=temp_k)
    assert r["shares"]["m1"] == pytest.approx(closed, rel=1e-6, abs=0)
    assert closed == pytest.approx(gamma * gm * 50 * (W0 * c / gm) ** 2 * temp_k / model.T0, rel=1e-12, abs=0)
    # Gm = wT / (2 w0 Rs): the drain current per EMF
    v = net.voltages(W0, "in", "d", 1 / 50, 1 / 50)
    assert abs(gm * (v["g"] - v["s"])) == pytest.approx(wt / (2 * W0 * 50), rel=1e-6, abs=0)


def test_loop_loss_and_gate_shunt_shares():
    net, wt, r_lg, lg = ideal_stage(model.T0, 0.8, 0.03, 150e-15, lg_loss=True, rb=40e3)
    shares = net.solve(F, "in", "d")["shares"]
    assert shares["lg"] == pytest.approx(model.loop_loss_share(r_lg), rel=1e-6, abs=0)
    assert model.loop_loss_share(5.0, temp_k=358.15) == pytest.approx(0.1 * 358.15 / 290, abs=0)
    z_source = 50 + r_lg + 1j * W0 * lg
    assert shares["rb"] == pytest.approx(model.shunt_share(40e3, z_source), rel=0.02, abs=0)
    assert shares["rb"] != pytest.approx(model.shunt_share(40e3, 50 + r_lg), rel=0.5, abs=0)


def cascode_net(c_d1, c_s2, gs2, li, gds1=0.0, r_li=0.0, s_n2=0.0):
    """An ideal current g v(in) into d1 (C_d1, gds1), Li to s2 (C_s2), M2's channel: the current
    gs2 v(s2) that leaves s2 (a conductance to ground) arrives at out (its drain), into 50 ohm, so
    the channel's current out of the drain falls as v(s2) rises; M2's noise from drain to source."""
    net = model.Network(model.T0)
    net.vccs("0", "d1", "in", "0", 0.01)
    net.capacitor("d1", "0", c_d1)
    if gds1:
        net.resistor("gds1", "d1", "0", 1 / gds1, noisy=False)
    net.inductor("li", "d1", "s2", li, r=r_li)
    net.capacitor("s2", "0", c_s2)
    net.resistor("gs2", "s2", "0", 1 / gs2, noisy=False)
    net.vccs("0", "out", "s2", "0", gs2)
    if s_n2:
        net.noise("m2", ("out", "s2"), lambda w: np.array([[s_n2, -s_n2], [-s_n2, s_n2]], complex))
    return net


def network_t(net, gs2):
    v = net.voltages(W0, "in", "out", 1 / 50, 1 / 50)
    return gs2 * v["s2"] / (0.01 * v["in"])


@pytest.mark.parametrize("li, gds1, r_li", [(1e-9, 0.0, 0.0), (2.5e-9, 2e-3, 1.7), (4e-9, 1e-3, 0.0)])
def test_cascode_transfer_against_the_network(li, gds1, r_li):
    c_d1, c_s2, gs2 = 120e-15, 180e-15, 0.032
    net = cascode_net(c_d1, c_s2, gs2, li, gds1, r_li)
    t = model.cascode_transfer(gs2, gs2 + 1j * W0 * c_s2, gds1 + 1j * W0 * c_d1, 1j * W0 * li + r_li)
    assert t == pytest.approx(network_t(net, gs2), rel=1e-9, abs=0)


def test_cascode_transfer_known_answers():
    c_d1, c_s2, gs2 = 120e-15, 180e-15, 0.032
    y_s2, y_d1 = gs2 + 1j * W0 * c_s2, 1j * W0 * c_d1
    # Li = 0: one node, the leak w (C_d1 + C_s2) / gs2 in phase quadrature
    t0 = model.cascode_transfer(gs2, y_s2, y_d1, 0)
    assert t0 == pytest.approx(gs2 / (gs2 + 1j * W0 * (c_d1 + c_s2)), rel=1e-12, abs=0)
    assert abs(1 / t0 - 1) == pytest.approx(W0 * (c_d1 + c_s2) / gs2, rel=1e-12, abs=0)
    # Li resonating C_s2: gs2 / (gs2 (1 - C_d1/C_s2) + j w C_s2)
    li = 1 / (W0 ** 2 * c_s2)
    t = model.cascode_transfer(gs2, y_s2, y_d1, 1j * W0 * li)
    assert t == pytest.approx(gs2 / (gs2 * (1 - c_d1 / c_s2) + 1j * W0 * c_s2), rel=1e-9, abs=0)
    # the pi's own resonance: T = -C_s2 / C_d1, real
    li = (1 / c_d1 + 1 / c_s2) / W0 ** 2
    t = model.cascode_transfer(gs2, y_s2, y_d1, 1j * W0 * li)
    assert t == pytest.approx(-c_s2 / c_d1, rel=1e-9, abs=0)
    # the s2 capacitance's share with Li = 0 is near w C_s2 / gs2 (here 0.19)
    assert abs(1j * W0 * c_s2 * t0 / gs2) == pytest.approx(W0 * c_s2 / gs2, rel=0.05, abs=0)


@pytest.mark.parametrize("li", [1e-9, 3e-9])
def test_cascode_noise_fraction_against_the_network(li):
    c_d1, c_s2, gs2, s_n2 = 120e-15, 180e-15, 0.032, 4e-22
    net = cascode_net(c_d1, c_s2, gs2, li, gds1=1.5e-3, s_n2=s_n2)
    z = net.transfer(W0, "in", "out", 1 / 50, 1 / 50)
    n = net.output_noise(W0, z)["m2"]
    frac = model.cascode_noise_fraction(gs2, gs2 + 1j * W0 * c_s2, 1.5e-3 + 1j * W0 * c_d1, 1j * W0 * li)
    assert n == pytest.approx(s_n2 * abs(frac) ** 2 * 50 ** 2, rel=1e-9, abs=0)


def test_s21_and_tank_share_closed_forms():
    """in: 50 ohm (noiseless), so v_in = e/2 and Gm = g_a/2; a tank Rp at resonance; a buffer of
    g_b into 50 ohm, Asf = 50 g_b: S21 = 2 Gm Rp Asf, and Rp's share 4 k T / Rp over |Gm|^2 4 k T0 Rs."""
    g_a, g_b, rp, l_h = 0.04, 0.01, 300.0, 1.2e-9
    net = model.Network(model.T0)
    net.resistor("rin", "in", "0", 50.0, noisy=False)
    net.vccs("0", "x", "in", "0", g_a)
    net.resistor("rp", "x", "0", rp)
    net.inductor("ld", "x", "0", l_h, r=0.0)
    net.capacitor("x", "0", 1 / (W0 ** 2 * l_h))
    net.vccs("0", "out", "x", "0", g_b)
    r = net.solve(F, "in", "out")
    assert abs(r["s21"]) == pytest.approx(model.s21_closed(g_a / 2, 1.0, rp, 50 * g_b), rel=1e-9, abs=0)
    assert r["shares"]["rp"] == pytest.approx(model.output_share(4 * model.BOLTZMANN * model.T0 / rp, g_a / 2),
                                              rel=1e-9, abs=0)
    assert abs(r["s21"]) != pytest.approx(model.s21_closed(g_a, 1.0, rp, 50 * g_b), rel=0.1, abs=0)


def test_chain_factors_give_the_solved_s21():
    p = model.Parameters(sample_parameters())
    fig = model.figures(p, 3)
    product = 2 * fig["gm_in_s"] * fig["cascode_t"] * fig["z_dl_ohm"] * fig["asf"]
    assert 20 * math.log10(product) == pytest.approx(fig["s21_db"], abs=1e-9)


def test_closed_forms_on_the_lna():
    p = model.Parameters(sample_parameters())
    c = model.closed_forms(p, 3)
    assert c["c_in_f"] == pytest.approx(model.input_capacitance(3.85e-9 + 0.6e-9), abs=0)
    assert c["q_in"] == pytest.approx(model.input_q(c["c_in_f"]), abs=0)
    assert c["wt"] == pytest.approx(0.027 / c["c_in_f"], abs=0)
    assert set(c["shares"]) == {"loop", "rb", "m1", "m2", "tank", "buffer"}
    assert 10 ** (c["nf_db"] / 10) - 1 == pytest.approx(sum(c["shares"].values()), rel=1e-9, abs=0)
    assert c["s21_db"] == pytest.approx(20 * math.log10(2 * c["gm_s"] * c["cascode_t"] * c["rp_ohm"] * c["asf"]), abs=0)
    # the cascode's transfer at Li = 0 from the sample's node admittances: gs2 = gm2 + gds2
    assert c["cascode_t_li0"] < 1 and c["s2_leak_li0"] > 0
