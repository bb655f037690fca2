"""Noise figure from an ngspice .noise analysis."""

import math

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


def device_totals(summary):
    """The per-device totals of an ngspice .noise summary, {name: rms}, without their parts.

    ngspice prints a device's correlated total (inoise_total_DEV) and then each of its noise
    sources (inoise_total_DEV_thermal, ..._idid, '..._body thermal noise'); the parts of a
    correlated device need not add up to its total, so only the totals are kept: a name is a part
    when a shorter name in the summary followed by '_' begins it.
    """
    if not summary:
        raise NoiseError("the noise summary holds no device")
    for name, rms in summary.items():
        if not (math.isfinite(rms) and rms >= 0):
            raise NoiseError(f"noise of {name} is {rms!r}")
    names = set(summary)
    totals = {}
    for name, rms in summary.items():
        cuts = [k for k, ch in enumerate(name) if ch == "_" and k > 0]
        if not any(name[:k] in names for k in cuts):
            totals[name] = rms
    return totals


def density_shares(onoise, onoise_total, inoise_total, rs=50.0, t0=290.0):
    """Each device's share of F - 1 at one frequency from a .noise run's spectral densities:
    {name: output density (V/sqrt(Hz))} of each device's total, the output's total and the
    input-referred total. With the gain G = onoise_total / inoise_total, device k's input-referred
    density is onoise_k / G and its share (onoise_k / G)^2 / (4 k t0 rs); the input-referred total
    gives F - 1 the same way. A density that is not a finite non-negative number fails."""
    for name, value in [*onoise.items(), ("onoise_spectrum", onoise_total), ("inoise_spectrum", inoise_total)]:
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"noise density of {name} is {value!r}")
    if not (onoise_total > 0 and inoise_total > 0):
        raise NoiseError("the output's or the input's noise density is zero: no gain to refer to")
    gain = onoise_total / inoise_total
    source = 4 * BOLTZMANN * t0 * rs
    return {name: (value / gain) ** 2 / source for name, value in onoise.items()}


def f_shares(totals, bandwidth, rs=50.0, t0=290.0):
    """Each device's share of F - 1: its input-referred noise power over the band against the
    t0 source's 4 k t0 rs over the same band."""
    source = 4 * BOLTZMANN * t0 * rs * bandwidth
    return {name: rms ** 2 / source for name, rms in totals.items()}


_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
_RESISTORS = ("rhigh", "rppd")


def net_base(node):
    """The schematic's net of an extracted node: the part before Magic's '__' sub-node suffix
    (s1__label0xt10 is on s1, vcas__a_1736_14722t2 on vcas), lower case."""
    return node.lower().split("__")[0]


def extracted_groups(netlist_text):
    """The block each device of an extracted (flat, renumbered) wisla_core belongs to, by its nets.

    Extraction names devices X0, X1, ... and keeps the schematic's net names (xbias/pd becomes
    xbias_pd); an extraction with resistance splits each net into sub-nodes NET__SUFFIX joined by
    wire resistors, so a device's block is read from the base names of the nets it connects:
    {instance (lower case): group} with groups rb, m1, m2, rsh, bank, buffer, bias and core (Cin,
    the decoupling, dummies). A kit resistor (rhigh or rppd) is Rb when it joins g1 and vb1 and Rsh
    when it joins dl and vdd_rf, whichever of the two it is drawn as, so a resistor of the wrong
    kind is counted where it sits.
    A netlist with no devices, or none that is M1, is an error: the grouping would be empty.
    """
    groups = {}
    for line in netlist_text.replace("\n+", " ").lower().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        model_at = next((i for i, w in enumerate(words) if w in _MOS + _RESISTORS + ("cap_cmim",)), None)
        if model_at is None:
            continue
        name, nets, model = words[0], [net_base(n) for n in words[1:model_at]], words[model_at]
        groups[name] = device_group(nets, model)
    if "m1" not in groups.values():
        raise NoiseError("the extracted netlist holds no device of M1 (gate g1 between d1 and s1)")
    return groups


def device_group(nets, model):
    """The group of one extracted device from its nets' base names and its model."""
    inner = lambda prefix: any(n.startswith(prefix) for n in nets)  # noqa: E731
    if model in _RESISTORS and set(nets[:2]) == {"vb1", "g1"}:
        return "rb"
    if model in _MOS and nets[1] == "g1" and {nets[0], nets[2]} == {"d1", "s1"}:
        return "m1"  # a finger's drain and source alternate along the device
    if model in _MOS and nets[1] == "vcas" and {nets[0], nets[2]} == {"dl", "s2"}:
        return "m2"
    if model in _RESISTORS and set(nets[:2]) == {"dl", "vdd_rf"}:
        return "rsh"
    if inner("xbank_") or any(n in ("tf0", "tf1", "tf2") for n in nets):
        return "bank"
    if inner("xbuf_"):
        return "buffer"
    if inner("xbias_") or any(n in ("vb1", "vbsf", "vcas", "iref") for n in nets):
        return "bias"
    return "core"


def wire_group(net):
    """The group of a wire resistor that no block of the model holds, by its net's base name: the
    bank's and the buffer's own nets and pins, the bias's, and the rest of the core (the supplies
    away from the model's blocks)."""
    if net.startswith("tb"):
        return "bias"
    return device_group([net], "wire")
