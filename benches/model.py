"""model bench: the noise and gain model's parameters from block simulations at the corner, the
model's NF against the transistors' at 5.5 GHz after trim.

1. Production trim (27 C, 1.2 V, the corner's process and passives), as the rf bench does.
2. The whole circuit at the corner with the trimmed codes: its operating point (every block's
   terminal voltages), and the transistors' NF (.noise) and S21 (.ac) at 5.5 GHz.
3. One deck of blocks cut from the extracted core ($SIGNOFF_NETLIST, python/wisla/blocks.py),
   each held at those terminal voltages by DC sources: M1, M2 and Msf alone, the buffer (Msf, its
   tail and Cout with their wiring), the bank at each of its 8 codes, Rb, Rsh, Cin and vcas's
   decoupling. Three .ac runs at 5.5 GHz, each driving one port of every block, give each block's
   admittance matrix Y = G + j w C; three .noise runs give the short-circuit drain noise of M1 and
   M2 and the buffer's output noise. The wiring capacitors that belong to no block are summed at
   the model's nodes from the extracted netlist.
4. The model (python/wisla/model.py) at the trimmed bank code.

Figures: nf_error_db (model minus transistors, row model_nf), the model's nf_db, s21_db, s11_db,
input_q and share_TERM of F - 1 for every noise term; the transistors' nf_transistors_db and
s21_transistors_db; M1's, M2's and Msf's gm, gds, Cgs, Cgd and drain-noise gamma; the node
capacitances at d1, s2 and dl, the tank's R, C and resonance at the trimmed code; the buffer's gain
and output noise; the noise parameters (fmin_db, rn_ohm, gamma_opt_mag, gamma_opt_deg). MOS form
rfmode=0 with M1's gate resistance as an explicit element (cells/wisla.spice), as in the rf bench.
The parameters are kept in the run folder as model_parameters.json.
"""
import cmath
import json
import math
import os

import numpy as np

from fixture import BenchError, F0, board, deck, gate_resistance, main, op_values, record, run, setting, top_value, trim_codes
from wisla import blocks, model, noise, rawfile

RM = 1.0   # ohm, noiseless: the sense resistor at a port whose short-circuit noise is read

# The nets the blocks touch, and where each sits in the whole-circuit deck (wisla's ports of the
# core are nodes of Xdut; the core's own nets are inside Xdut.Xcore).
NET_PATH = {
    "g1": "xdut.xcore.g1", "s1": "xdut.s1", "d1": "xdut.d1", "s2": "xdut.s2", "dl": "xdut.dl",
    "rfg": "xdut.rfg", "vcas": "xdut.xcore.vcas", "vb1": "xdut.xcore.vb1", "vbsf": "xdut.xcore.vbsf",
    "xbias_vcr": "xdut.xcore.xbias_vcr", "xbias_s2r": "xdut.xcore.xbias_s2r",
}
NOISE = "noise v(rfout) vs1 lin 3 5.45e9 5.55e9"


def is_mos(model_name):
    return model_name in ("sg13_lv_nmos", "sg13_lv_pmos")


def block_specs(groups):
    """Each block: its devices, its ports (in the model's order first: the AC ports), its own nets,
    the ports that carry AC, and the port whose short-circuit noise is read (or None)."""
    g = lambda group: (lambda name, nets, mdl: groups.get(name) == group)  # noqa: E731
    bank = lambda net: net.startswith("xbank_")  # noqa: E731
    specs = {
        # name: (devices, ports, own, ac ports, noise port)
        "m1": (g("m1"), ["g1", "d1", "s1"], None, ["g1", "d1", "s1"], "d1"),
        "m2": (g("m2"), ["vcas", "dl", "s2"], None, ["vcas", "dl", "s2"], "dl"),
        "msf": (lambda name, nets, mdl: groups.get(name) == "buffer" and is_mos(mdl) and nets[1] == "dl",
                ["dl", "vdd", "xbuf_so"], None, ["dl", "vdd", "xbuf_so"], "vdd"),
        "buffer": (g("buffer"), ["dl", "rfout", "vbsf", "vdd"], lambda n: n.startswith("xbuf_") or n == "rfout",
                   ["dl", "rfout"], "rfout"),
        "cin": (lambda name, nets, mdl: mdl == "cap_cmim" and set(nets) == {"g1", "rfg"}, ["rfg", "g1"], None,
                ["rfg", "g1"], None),
        "rb": (g("rb"), ["g1", "vb1"], None, ["g1"], None),
        "rsh": (g("rsh"), ["dl", "vdd_rf"], None, ["dl"], None),
        # vcas's decoupling: XCC, the RC's resistor from the shunt, and the gates of the replica's
        # M2 copy (drains at vb1)
        "vcas": (lambda name, nets, mdl: "vcas" in nets and groups.get(name) != "m2",
                 ["vcas", "xbias_vcr", "vb1", "xbias_s2r"], None, ["vcas"], None),
    }
    # the bank: its switched units and the fixed centring capacitor from dl to vss
    in_bank = lambda name, nets, mdl: groups.get(name) == "bank" or (mdl == "cap_cmim" and set(nets) == {"dl", "vss"})  # noqa: E731
    for code in range(8):
        specs[f"bank{code}"] = (in_bank, ["dl", "tf0", "tf1", "tf2", "vdd"], bank, ["dl"], None)
    return specs


def dc_level(net, op, vdd, code=None):
    """The DC level a block's port is held at: the operating point's, a supply, or a trim pin's."""
    if net in ("vdd", "vdd_rf"):
        return vdd
    if net.startswith("tf"):
        return vdd if (code >> int(net[2])) & 1 else 0.0
    if net == "rfout":
        return 0.0
    return op[net]


def blocks_deck(corner, netlist_text, op):
    """The deck of every block at its terminal voltages, and what each block's sources are."""
    groups = noise.extracted_groups(netlist_text)
    lines, layout, owned, covered = [], {}, set(), set()
    for name, (devices, ports, own, ac, noisy) in block_specs(groups).items():
        own = own or (lambda net: False)
        sub_name = f"blk_{name}"
        code = int(name[4:]) if name.startswith("bank") else None
        if name.startswith("bank") and code > 0:
            sub_name = "blk_bank0"        # one cut of the bank, instanced at each code
        else:
            text, names, own_nets = blocks.cut(netlist_text, sub_name, devices, ports, own)
            lines.append(text)
            owned |= own_nets
            covered |= names
        inst_nets, sources = [], {}
        for port in ports:
            node = f"{name}_{port}"
            inst_nets.append(node)
            level = dc_level(port, op, corner.vdd, code)
            if port == noisy:
                lines += [f"V{name}_{port} {node}_m 0 dc {level} ac 0", f"R{name}_{port} {node}_m {node} {RM} noisy=0"]
            else:
                lines.append(f"V{name}_{port} {node} 0 dc {level} ac 0")
            sources[port] = f"v{name}_{port}".lower()
        lines.append(f"X{name} {' '.join(inst_nets)} {sub_name}")
        layout[name] = {"ports": ports, "ac": ac, "noise": noisy, "sources": sources}
    left = blocks.uncovered(netlist_text, model.SIGNAL_NODES, covered)
    if left:
        raise BenchError(f"devices at the model's nodes are in no block: {', '.join(left)}")
    return "\n".join(lines), layout, owned


def measure_blocks(corner, netlist_text, op):
    """Each block's Y at 5.5 GHz (three .ac runs) and the noise ports' short-circuit densities."""
    circuit, layout, owned = blocks_deck(corner, netlist_text, op)
    ctl = []
    runs = max(len(b["ac"]) for b in layout.values())
    vectors = []
    for name, b in layout.items():
        vectors += [f"i({b['sources'][p]})" for p in b["ac"]] + [f"v({name}_{p})" for p in b["ac"]]
    for k in range(runs):
        for name, b in layout.items():
            for j, port in enumerate(b["ac"]):
                ctl.append(f"alter @{b['sources'][port]}[acmag] = {1 if j == k else 0}")
        ctl += [f"ac lin 1 {F0} {F0}", f"write blocks_ac{k}.raw {' '.join(vectors)}"]
    ctl += [f"alter @{b['sources'][p]}[acmag] = 0" for b in layout.values() for p in b["ac"]]
    noisy = [name for name, b in layout.items() if b["noise"]]
    for name in noisy:
        port = layout[name]["noise"]
        ctl += [f"noise v({name}_{port}) {layout[name]['sources'][layout[name]['ac'][0]]} lin 2 {F0} {F0 * 1.001}",
                "setplot previous", f"write blocks_noise_{name}.raw onoise_spectrum"]
    run(deck("model: blocks cut from the extracted core, at the corner's operating point", corner.header_path,
             circuit, "\n".join(ctl), netlist="/dev/null", top=[]), corner.dir, "model_blocks")

    result = {}
    plots = [rawfile.read_raw(corner.dir / f"blocks_ac{k}.raw") for k in range(runs)]
    for name, b in layout.items():
        n = len(b["ac"])
        v = np.zeros((n, n), complex)
        i = np.zeros((n, n), complex)
        for k in range(n):
            for j, port in enumerate(b["ac"]):
                v[j, k] = rawfile.vector(plots[k], f"v({name}_{port})")[0]
                i[j, k] = -rawfile.vector(plots[k], f"i({b['sources'][port]})")[0]
        y = blocks.admittance(v, i)
        w = 2 * math.pi * F0
        entry = {"g": y.real.tolist(), "c": (y.imag / w).tolist()}
        if b["noise"]:
            nz = rawfile.read_raw(corner.dir / f"blocks_noise_{name}.raw")
            density = rawfile.vector(nz, "onoise_spectrum", plot_name="Noise Spectral Density Curves").real[0]
            jn = b["ac"].index(b["noise"])
            # the port's voltage over the sense resistor in parallel with the block's own Y
            entry["s_sc"] = float(density ** 2 * abs(1 / RM + y[jn, jn]) ** 2)
        result[name] = entry
    return result, owned


def transistors(corner, tb, tf):
    """The whole circuit at the corner and codes: the operating point, NF and S21 at 5.5 GHz."""
    lines = [*setting(corner.vdd, tb, tf), "op"]
    for k, (net, path) in enumerate(sorted(NET_PATH.items())):
        lines.append(record("op_v", k, f"v({path})"))
    lines += [record("op_v", len(NET_PATH), "v(xdut.xcore.xbuf_so)"), "let icore = -i(vdd_rf)",
              record("op_v", len(NET_PATH) + 1, "icore"),
              "alter @vs1[acmag] = 1", "alter @vs2[acmag] = 0", f"ac lin 1 {F0} {F0}", "write tr_ac.raw v(rfout)",
              NOISE, "setplot previous", "write tr_noise.raw inoise_spectrum"]
    values = op_values(run(deck("model: the transistors at the trimmed codes", corner.header_path, board(),
                                "\n".join(lines)), corner.dir, "model_transistors"), "op_v")
    names = sorted(NET_PATH) + ["xbuf_so", "icore"]
    if sorted(values) != list(range(len(names))):
        raise BenchError("the operating point did not give every terminal voltage")
    op = {name: values[k] for k, name in enumerate(names)}
    nz = rawfile.read_raw(corner.dir / "tr_noise.raw")
    f = rawfile.vector(nz, "frequency").real
    nf = noise.nf_db(f, rawfile.vector(nz, "inoise_spectrum", plot_name="Noise Spectral Density Curves").real)
    k0 = int(np.argmin(abs(f - F0)))
    if abs(f[k0] - F0) > 1.0:
        raise BenchError("the .noise sweep has no point at 5.5 GHz")
    s21 = 2 * rawfile.vector(rawfile.read_raw(corner.dir / "tr_ac.raw"), "v(rfout)")[0]
    return op, float(nf[k0]), 20 * math.log10(abs(s21))


def device_values(prefix, entry, temp_k):
    """gm, gds, Cgs, Cgd and the drain noise's gamma (S_id / 4 k T gm) of a device block (g, d, s)."""
    g, c = np.array(entry["g"]), np.array(entry["c"])
    gm = g[1, 0]
    return {f"{prefix}_gm_ms": 1e3 * gm, f"{prefix}_gds_ms": 1e3 * g[1, 1], f"{prefix}_cgs_ff": -1e15 * c[0, 2],
            f"{prefix}_cgd_ff": -1e15 * c[0, 1], f"{prefix}_gamma": entry["s_sc"] / (4 * model.BOLTZMANN * temp_k * gm)}


def parameters_at(corner, netlist_text, tb, tf):
    """The transistors at the corner and codes, then the blocks at that operating point: the
    model's parameters, the blocks' measurements, and the transistors' NF and S21."""
    op, nf_tr, s21_tr = transistors(corner, tb, tf)
    measured, owned = measure_blocks(corner, netlist_text, op)
    parameters = {
        "corner": corner.name, "temp_c": corner.temp, "vdd": corner.vdd, "tb": tb, "tf": tf, "f_hz": F0,
        "lg_h": top_value("XLg", "l"), "ls_h": top_value("XLs", "l"), "li_h": top_value("XLi", "l"),
        "ld_h": top_value("XLd", "l"), "rg_ohm": gate_resistance(corner.netlist),
        "blocks": {
            "m1": {**measured["m1"], "s_id": measured["m1"]["s_sc"]},
            "m2": {**measured["m2"], "s_id": measured["m2"]["s_sc"]},
            "buffer": {**measured["buffer"], "s_out": measured["buffer"]["s_sc"]},
            **{name: measured[name] for name in ("cin", "rb", "rsh", "vcas")},
            "bank": {str(k): measured[f"bank{k}"] for k in range(8)},
        },
        "wiring_f": blocks.wiring(netlist_text, model.SIGNAL_NODES, owned),
        "operating_point": op,
    }
    return parameters, measured, nf_tr, s21_tr


def body(corner):
    netlist_text = corner.netlist.read_text()
    tb, tf = trim_codes(corner)
    parameters, measured, nf_tr, s21_tr = parameters_at(corner, netlist_text, tb, tf)
    op = parameters["operating_point"]
    (corner.dir / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
    p = model.Parameters(parameters)
    fig = model.figures(p, tf)
    nparams = model.noise_parameters(p, tf)
    temp_k = model.kelvin(corner.temp)
    buf = np.array(measured["buffer"]["g"]) + 2j * math.pi * F0 * np.array(measured["buffer"]["c"])
    gain = -buf[1, 0] / (buf[1, 1] + 1 / model.Z0)
    figures = {
        "nf_error_db": fig["nf_db"] - nf_tr,
        "nf_db": fig["nf_db"],
        "nf_transistors_db": nf_tr,
        "s21_db": fig["s21_db"],
        "s21_transistors_db": s21_tr,
        "s11_db": fig["s11_db"],
        "input_q": fig["input_q"],
        **{f"share_{name}": value for name, value in fig["shares"].items()},
        "f_minus_1": sum(fig["shares"].values()),
        **device_values("m1", measured["m1"], temp_k),
        **device_values("m2", measured["m2"], temp_k),
        **device_values("msf", measured["msf"], temp_k),
        "c_d1_ff": 1e15 * fig["c_d1_f"], "c_s2_ff": 1e15 * fig["c_s2_f"], "c_dl_ff": 1e15 * fig["c_dl_f"],
        "tank_r_ohm": fig["tank_r_ohm"], "tank_f0_ghz": fig["tank_f0_hz"] / 1e9,
        "buffer_gain_db": 20 * math.log10(abs(gain)),
        "buffer_noise_nv": 1e9 * math.sqrt(measured["buffer"]["s_sc"]) / abs(buf[1, 1] + 1 / model.Z0),
        "fmin_db": nparams["fmin_db"], "rn_ohm": nparams["rn_ohm"],
        "gamma_opt_mag": abs(nparams["gamma_opt"]), "gamma_opt_deg": math.degrees(cmath.phase(nparams["gamma_opt"])),
        "icore_ma": 1e3 * op["icore"],
        "tb_code": tb, "tf_code": tf, "mos_rfmode": 0,
    }
    return {k: (float(v) if isinstance(v, (float, np.floating)) else v) for k, v in figures.items()}


if __name__ == "__main__":
    main(body)
