"""noise_shares bench: each device's share of F - 1 at 5.5 GHz, trimmed codes.

A .noise run at 5.5 GHz with per-device densities (a summary at its one point); each device's
output noise density there, referred to the input by the run's gain
(onoise_spectrum over inoise_spectrum) and divided by the 290 K source's 4kT0Rs, is its share of
F - 1 (wisla.noise.density_shares). The densities at one frequency are read, not ngspice's
integrals over a band: on the planted fault rb_as_rppd's extraction at ss_bcs_hot, ngspice's
integral over 5.49 to 5.51 GHz of one wire resistor's noise, and of the total, came out NaN.
Devices are grouped by where they sit: the four inductors, M1's gate resistance,
Rb, M1, M2, Rsh, the bank, the buffer, the bias, the rest of the core (Cin, decoupling, dummies)
and the board (trim-pin drivers, reference). On an extracted core, whose devices are renumbered,
each device's group is read from the base names of the nets it connects
(wisla.noise.extracted_groups). On the core extracted with resistance each wire and via resistor
(Rw...) is counted with the model's block that holds it (wisla.blocks.lna_partition and
wire_groups: the block whose current through it is largest), so M1's share holds its drain and
source routes, Rb's its route, and the two blocks whose devices make no noise of their own have a
group for their routes: cin (rfg and g1 from Cin's plates to M1's gates) and vcas (M2's gates to
the decoupling). A wire in no block (the bias and supply wiring away from the model's nodes) goes
by its net (wisla.noise.wire_group). share_wires is every wire resistor's share together.
The shares add up to F - 1 (printed as f_minus_1 beside their sum, shares_sum). A kit resistor
that makes no noise would make NF look better than it is: the bench fails if Rb's or Rsh's kit
resistor itself shows no share (the wires of its group, Rb's bulk tie to ground among them, are not
counted for that; share_rb_device is Rb's own); a device or wire of the summary that is not in the
netlist fails too.
"""
import re

import numpy as np

from fixture import F0, VALUES, BenchError, board, deck, main, run, trim_codes
from wisla import blocks, noise

GROUPS = [  # first match wins; names are lower-case device paths under xdut
    ("lg", r"\.xlg\."), ("ls", r"\.xls\."), ("li", r"\.xli\."), ("ld", r"\.xld\."), ("rg_m1", r"\.rgm1$"),
    ("rb", r"\.xrb\."), ("m1", r"\.xstage\.xm1\."), ("m2", r"\.xstage\.xm2\."), ("rsh", r"\.xrsh\."),
    ("bank", r"\.xbank\."), ("buffer", r"\.xbuf\."), ("bias", r"\.xbias\."), ("board", r""),
]
ROUTE_GROUPS = ("cin", "vcas")   # blocks whose routes make their only noise: groups of their own


def extracted(netlist_text):
    """{device or wire instance (lower case): group} of an extracted core."""
    groups = noise.extracted_groups(netlist_text)
    ex = blocks.Extraction(netlist_text)
    if not ex.wires:
        return groups, set()
    result, _, _ = blocks.lna_partition(ex, groups)
    owned = blocks.wire_groups(result)
    for name, a, _, _, _ in ex.wires:
        groups[name] = owned.get(name) or noise.wire_group(blocks.base(a))
    for words, _ in ex.ties:
        groups[words[0].lower()] = "core"
    return groups, {w[0] for w in ex.wires}


def densities(text):
    """{device: output density at 5.5 GHz}, onoise_spectrum and inoise_spectrum there, from the
    printed density plot of a one-point .noise run ('onoise_DEVICE = value' and its parts
    onoise_DEVICE_PART). A missing total, a garbled value or a device's total printed twice fails;
    a part may repeat (the kit's PSP devices print two sources named _flicker), and the parts are
    not summed (wisla.noise.device_totals keeps the totals)."""
    values = {}
    printed = re.findall(r"(?m)^onoise_(\S+) = (\S+)\s*$", text)
    names = {name.lower() for name, _ in printed}
    for name, value in printed:
        key = name.lower()
        part = any(key[:k] in names for k, ch in enumerate(key) if ch == "_" and k > 0)
        if key in values and not part:
            raise BenchError(f"onoise_{name} printed twice")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise BenchError(f"onoise_{name} = {value!r} is not a number") from None
    f = re.search(r"(?m)^frequency = (\S+)\s*$", text)
    inoise = re.search(r"(?m)^inoise_spectrum = (\S+)\s*$", text)
    if not (f and inoise and "spectrum" in values):
        raise BenchError("the noise densities hold no frequency, onoise_spectrum or inoise_spectrum")
    if abs(float(f[1]) - F0) > 1.0:
        raise BenchError(f"the noise densities are at {f[1]} Hz, not at 5.5 GHz")
    total = values.pop("spectrum")
    return values, total, float(inoise[1])


def body(corner):
    tb, tf = trim_codes(corner)
    control = "\n".join([f"noise v(rfout) vs1 lin 1 {F0:g} {F0:g} 1", "setplot noise1", f"print all > {VALUES}"])
    text = run(deck("noise shares at 5.5 GHz", corner.header_path, board(tb=tb, tf=tf), control, solver="sparse"),
               corner.dir, "noise_shares")
    onoise, onoise_total, inoise_total = densities(text)
    if not onoise:
        raise BenchError("the noise densities hold no device")
    shares = {name: 0.0 for name, _ in GROUPS}
    shares.update({name: 0.0 for name in ("core", *ROUTE_GROUPS)})
    groups, wire_names, wires = None, set(), 0.0
    own = {"rb": 0.0, "rsh": 0.0}   # the kit resistor's own noise, without the wires of its group
    for device, share in noise.density_shares(noise.device_totals(onoise), onoise_total, inoise_total).items():
        flat = re.search(r"xdut\.xcore\.(x\d+)\.|xdut\.xcore\.(rw\d+|rfloat\d+)$", "." + device)
        if flat:  # an extracted core: devices are renumbered, so the block is read from their nets
            if groups is None:
                groups, wire_names = extracted(corner.netlist.read_text())
            name = flat[1] or flat[2]
            if name not in groups:
                raise BenchError(f"{device} is not a device of {corner.netlist}")
            shares[groups[name]] += share
            if name in wire_names:
                wires += share
            elif groups[name] in own:
                own[groups[name]] += share
        else:
            group = next(name for name, pattern in GROUPS if re.search(pattern, "." + device))
            shares[group] += share
            if group in own:
                own[group] += share
    for name in ("rb", "rsh"):
        if own[name] <= 0:
            raise BenchError(f"{name} makes no noise in .noise: a silent kit resistor")
    figures = {f"share_{name}": value for name, value in shares.items()}
    figures["share_wires"] = wires
    figures["share_rb_device"] = own["rb"]
    figures["shares_sum"] = sum(shares.values())
    figures["f_minus_1"] = inoise_total ** 2 / (4 * noise.BOLTZMANN * 290.0 * 50.0)    # F - 1 at 5.5 GHz
    figures["nf_db"] = float(10 * np.log10(1 + figures["f_minus_1"]))
    return figures


if __name__ == "__main__":
    main(body)
