"""Noise figure of a matched 6 dB resistive pad from ngspice's .noise."""

import re

import numpy as np
import pytest

from conftest import CASES
from wisla import ngspice, noise
from wisla.errors import NoiseError
from wisla.noise import nf_db
from wisla.rawfile import read_raw, vector


@pytest.mark.parametrize("temp_c", [27, 85])
def test_matched_pad_noise_figure(tmp_path, temp_c):
    deck = re.sub(r"(?m)^\.temp .*$", f".temp {temp_c}", (CASES / "pad_noise.sp").read_text())
    ngspice.run(deck, tmp_path, "pad_noise")
    plots = read_raw(tmp_path / "pad_noise.raw")
    f = vector(plots, "frequency")
    nf = nf_db(f, vector(plots, "inoise_spectrum"))
    loss, kelvin = 10 ** 0.6, temp_c + 273.15
    expected = 10 * np.log10(1 + (loss - 1) * kelvin / 290)
    assert np.abs(nf - expected).max() < 0.05


def test_nf_formula_and_bad_densities():
    f = np.array([5e9, 6e9])
    source = np.sqrt(4 * 1.380649e-23 * 290 * 50)      # as much noise as the source: 3.01 dB
    assert nf_db(f, [source, 0.0]) == pytest.approx([10 * np.log10(2), 0.0])
    with pytest.raises(NoiseError, match="negative"):
        nf_db(f, [source, -1e-10])
    with pytest.raises(NoiseError, match="NaN"):
        nf_db(f, [source, np.nan])
    with pytest.raises(NoiseError, match="lengths differ"):
        nf_db(f, [source])


def test_device_totals_keep_totals_not_parts():
    summary = {"n.x.m1.nsg13_lv_nmos": 1.0, "n.x.m1.nsg13_lv_nmos_idid": 3.0, "n.x.m1.nsg13_lv_nmos_igig": 0.5,
               "r.x.lg.r1": 0.2, "r.x.lg.r1_thermal": 0.2, "n.x.rb.nr1": 0.4, "n.x.rb.nr1_body thermal noise": 0.9}
    assert noise.device_totals(summary) == {"n.x.m1.nsg13_lv_nmos": 1.0, "r.x.lg.r1": 0.2, "n.x.rb.nr1": 0.4}


def test_f_shares_of_a_source_equal_noise_is_one():
    bandwidth = 20e6
    rms = (4 * noise.BOLTZMANN * 290 * 50 * bandwidth) ** 0.5
    assert noise.f_shares({"r": rms, "half": rms / 2 ** 0.5}, bandwidth) == pytest.approx({"r": 1.0, "half": 0.5})


def test_device_totals_refuse_nan_and_empty():
    with pytest.raises(NoiseError):
        noise.device_totals({"r1": float("nan")})
    with pytest.raises(NoiseError):
        noise.device_totals({})


EXTRACTED = """.subckt wisla_core rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
X0 d1 g1 s1 vss sg13_lv_nmos l=0.13u w=4u
X1 dl vcas s2 vss sg13_lv_nmos l=0.13u w=4u
X2 vb1 g1 vss rhigh l=14u w=0.5u b=0
X3 vdd_rf dl vss rppd l=3.5u w=4u b=0
X4 xbank_d0 dl cap_cmim l=4.55u w=4.55u
X5 vdd dl xbuf_so vss sg13_lv_nmos l=0.13u w=4u
X6 xbias_pd xbias_pd vdd vdd sg13_lv_pmos l=4u w=5u
X7 g1 rfg cap_cmim l=36.3u w=36.3u
Cw0 d1 s1 1f
.ends
"""


def test_extracted_devices_are_grouped_by_their_nets():
    from wisla.noise import extracted_groups
    groups = extracted_groups(EXTRACTED)
    assert groups == {"x0": "m1", "x1": "m2", "x2": "rb", "x3": "rsh", "x4": "bank", "x5": "buffer",
                      "x6": "bias", "x7": "core"}


def test_fingers_with_drain_and_source_swapped_stay_in_their_device():
    from wisla.noise import extracted_groups
    text = EXTRACTED.replace("X2 vb1 g1", "X2 g1 vb1").replace("X0 d1 g1 s1", "X0 s1 g1 d1")
    text = text.replace("X1 dl vcas s2", "X1 s2 vcas dl")
    groups = extracted_groups(text)
    assert (groups["x0"], groups["x1"], groups["x2"]) == ("m1", "m2", "rb")


def test_m1_and_m2_are_told_apart_by_their_gates():
    from wisla.noise import extracted_groups
    text = EXTRACTED.replace("X1 dl vcas s2", "X1 dl g1 s2")
    assert extracted_groups(text)["x1"] != "m2"


def test_resistors_are_grouped_by_their_nets_whatever_their_kind():
    from wisla.noise import extracted_groups
    text = EXTRACTED.replace("X2 vb1 g1 vss rhigh l=14u", "X2 g1 vb1 vss rppd l=14u")
    text = text.replace("X3 vdd_rf dl vss rppd", "X3 vdd_rf dl vss rhigh")
    groups = extracted_groups(text)
    assert (groups["x2"], groups["x3"]) == ("rb", "rsh")


def test_extracted_netlist_without_m1_fails():
    from wisla.errors import NoiseError
    from wisla.noise import extracted_groups
    with pytest.raises(NoiseError):
        extracted_groups(EXTRACTED.replace("X0 d1 g1 s1", "X0 d1 g9 s1"))


SUB_NODES = """.subckt wisla_core rfg s1 d1 s2 dl rfout vdd_rf vdd vss iref tb0 tb1 tb2 tb3 tf0 tf1 tf2
X0 d1__label3xt0 g1 s1__label0xt10 vss__label5xt286 sg13_lv_nmos l=0.13u w=4u
X1 s2__label1xt12 vcas__a_1736_14722t2 dl__label4xt5 vss__label5xt116 sg13_lv_nmos l=0.13u w=4u
X2 vb1__a_1736_12186t86 g1__a_3102_2136t0 vss__label5xt256 rhigh l=14u w=0.5u b=0
X3 dl__label4xt22 vdd_rf__label2xt0 vss__label5xt265 rppd l=5u w=4u b=0
X4 xbank_d0__a_27296_1114t0 dl__label4xt21 cap_cmim l=4.55u w=4.55u
X5 vdd__label10xt239 dl__label4xt24 xbuf_so__a_16042_2300t16 vss__label5xt328 sg13_lv_nmos l=0.13u w=4u
X6 xbias_pd__a_1810_18834t31 xbias_pd__a_1810_18834t31 vdd__label10xt0 vdd sg13_lv_pmos l=4u w=5u
X7 g1__a_3102_2136t1 rfg__label16xt0 cap_cmim l=36.3u w=36.3u
Rw0 rfg rfg__label16xt0 0.0533
Cw0 d1__label3xn115 s1__label0xn112 1.1e-14
.ends
"""


def test_sub_nodes_are_grouped_by_their_nets_base_names():
    from wisla.noise import extracted_groups
    assert extracted_groups(SUB_NODES) == {"x0": "m1", "x1": "m2", "x2": "rb", "x3": "rsh", "x4": "bank",
                                           "x5": "buffer", "x6": "bias", "x7": "core"}
    # the same netlist with whole nets groups the same
    whole = re.sub(r"__\w+", "", SUB_NODES)
    assert extracted_groups(whole) == extracted_groups(SUB_NODES)


def test_a_sub_node_of_another_net_is_not_m1():
    from wisla.errors import NoiseError
    from wisla.noise import extracted_groups
    with pytest.raises(NoiseError):
        extracted_groups(SUB_NODES.replace("X0 d1__label3xt0 g1 ", "X0 d1__label3xt0 g1x__a_1t0 "))
    # g1 as a prefix of another net's name is not g1
    assert extracted_groups(SUB_NODES.replace("X1 s2__label1xt12", "X1 s2x__label1xt12"))["x1"] != "m2"


def test_wires_away_from_the_blocks_go_by_their_net():
    assert [noise.wire_group(n) for n in ("xbank_d2", "tf1", "xbuf_so", "vb1", "tb3", "xbias_ng", "vss", "vdd")] == \
        ["bank", "bank", "buffer", "bias", "bias", "bias", "core", "core"]


def test_device_totals_of_a_large_summary_keep_wires_apart():
    """rw1 is not a part of rw12: only a name followed by '_' makes a part."""
    summary = {f"r.xdut.xcore.rw{k}": 1.0 + k for k in range(3000)}
    summary.update({f"r.xdut.xcore.rw{k}_thermal": 1.0 + k for k in range(3000)})
    totals = noise.device_totals(summary)
    assert len(totals) == 3000 and totals["r.xdut.xcore.rw12"] == 13.0


def test_density_shares_of_a_matched_pad(tmp_path):
    """Each arm of a matched 6 dB pad at 290 K from ngspice's per-device densities: the shares add
    up to L - 1; the input arm's is r1 / 50 and the output arm's L times that (its noise reaches the
    output undivided by the pad's loss), so the two arms are told apart."""
    deck = (CASES / "pad_noise.sp").read_text().replace(".temp 27", ".temp 16.85")
    deck = deck.replace("noise v(out) vs lin 3 5e9 6e9", "noise v(out) vs lin 3 5e9 6e9 1")
    deck = deck.replace("write pad_noise.raw inoise_spectrum onoise_spectrum", "write pad_noise.raw all")
    ngspice.run(deck, tmp_path, "pad_noise")
    plot = next(p for p in read_raw(tmp_path / "pad_noise.raw") if "onoise_spectrum" in p.vectors)
    onoise = {n[len("onoise_"):]: float(v[1].real) for n, v in plot.vectors.items()
              if n.startswith("onoise_") and n != "onoise_spectrum"}
    shares = noise.density_shares(noise.device_totals(onoise), float(plot.vectors["onoise_spectrum"][1].real),
                                  float(plot.vectors["inoise_spectrum"][1].real))
    loss = 10 ** 0.6
    assert sum(shares.values()) == pytest.approx(loss - 1, rel=1e-3)
    k = 10 ** 0.3
    r1, r2 = 50 * (k - 1) / (k + 1), 2 * 50 * k / (k * k - 1)
    # the first series arm sees the source's current divider: its share is r1 / 50
    assert shares["r1"] == pytest.approx(r1 / 50, rel=1e-3)
    assert shares["r3"] == pytest.approx(loss * r1 / 50, rel=1e-3)
    assert shares["r2"] == pytest.approx(loss - 1 - (1 + loss) * r1 / 50, rel=1e-3) and r2 > 0


def test_density_shares_refuse_nan_and_no_gain():
    with pytest.raises(NoiseError, match="rw1026"):
        noise.density_shares({"rw1026": float("nan")}, 1e-9, 1e-9)
    with pytest.raises(NoiseError, match="zero"):
        noise.density_shares({"r1": 1e-9}, 0.0, 1e-9)


def noise_shares_bench():
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import noise_shares
    return noise_shares


PRINTED = """frequency = 5.500000000e+09
inoise_spectrum = 3.4000000000e-10
onoise_n.xdut.xcore.x0.nsg13_lv_nmos = 2.0000000000e-09
onoise_n.xdut.xcore.x0.nsg13_lv_nmos_flicker = 0.0000000000e+00
onoise_n.xdut.xcore.x0.nsg13_lv_nmos_flicker = 1.0000000000e-12
onoise_r.xdut.xcore.rw12 = 1.0000000000e-10
onoise_spectrum = 1.7000000000e-09
"""


def test_printed_densities_are_read_at_5_5_ghz():
    bench = noise_shares_bench()
    values, total, inoise = bench.densities(PRINTED)
    assert (total, inoise) == (1.7e-9, 3.4e-10)
    assert noise.device_totals(values) == {"n.xdut.xcore.x0.nsg13_lv_nmos": 2e-9, "r.xdut.xcore.rw12": 1e-10}


@pytest.mark.parametrize("old, new, match", [
    ("frequency = 5.500000000e+09", "frequency = 5.490000000e+09", "not at 5.5 GHz"),
    ("inoise_spectrum = 3.4000000000e-10\n", "", "inoise_spectrum"),
    ("onoise_r.xdut.xcore.rw12 = 1.0000000000e-10", "onoise_r.xdut.xcore.rw12 = 1.0e-1x", "rw12"),
    ("onoise_r.xdut.xcore.rw12 = 1.0000000000e-10\n",
     "onoise_r.xdut.xcore.rw12 = 1.0000000000e-10\nonoise_r.xdut.xcore.rw12 = 2.0000000000e-10\n", "twice"),
])
def test_printed_densities_missing_or_garbled_fail(old, new, match):
    bench = noise_shares_bench()
    with pytest.raises(bench.BenchError, match=match):
        bench.densities(PRINTED.replace(old, new))
