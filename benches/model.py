"""model bench: the noise and gain model's parameters from block simulations at the corner, the
model's NF against the transistors' at 5.5 GHz after trim.

1. Production trim (27 C, 1.2 V, the corner's process and passives), as the rf bench does.
2. The whole circuit at the corner with the trimmed codes: its operating point (every block's
   terminal voltages), and the transistors' NF (.noise) and S21 (.ac) at 5.5 GHz.
3. One deck of blocks cut from the corner's copy of the extracted core (its wire and via
   resistors at the corner's scale; python/wisla/blocks.py), each with the part of the routes that
   carries its current, held at those terminal voltages by DC sources at its ports (the pins, and
   M1's and M2's gate sub-nodes for g1 and vcas): M1, M2 and Msf alone, the buffer (Msf, its tail
   and Cout with their wiring), the bank at each of its 8 codes, Rb, Rsh, Cin and vcas's
   decoupling. Three .ac runs at 5.5 GHz on KLU, each driving one port of every block, give each
   block's admittance matrix Y = G + j w C; .noise runs on Sparse, in a session beside them,
   give the short-circuit drain noise of M1, M2 and Msf, and four the buffer's noise at dl and rfout with
   their correlation (from the densities of each port's voltage over its sense resistor, of their
   sum and of the first plus j times the second). The wiring
   capacitors that no block takes are summed at the model's nodes. A device at one of the model's
   nodes, or a wire resistor of their nets, in no block fails the bench.
4. The model (python/wisla/model.py) at the trimmed bank code.

Figures: nf_error_db (model minus transistors, row model_nf), the model's nf_db, s21_db, s11_db,
input_q and share_TERM of F - 1 for every noise term; the design's closed forms (wisla.model's
header) on the same parameters beside them: nf_closed_db, s21_closed_db, q_in_closed,
c_in_closed_ff (1/(w0^2 (Lg + Ls))), ft_closed_ghz (gm1 / C_in), ls_closed_nh (the Ls that the
closed form's Re(Z_in) = Rs asks for) and re_zin_closed_ohm (wT Ls + losses at the design's Ls)
beside the network's re_zin_ohm, gm_in_closed_ms beside gm_in_ms (M1's drain current per volt of
EMF), cascode_t_closed beside cascode_t (the share of it in M2's drain), rp_closed_ohm beside
z_dl_ohm (|v_dl / i_d2|) and asf (the buffer's |v_out / v_dl|), so that S21 = 2 gm_in T z_dl asf
factor by factor; the cascode node's transfer and s2 leak at Li = 0 and at the Li that resonates
C_s2 (cascode_t_li0_closed, cascode_t_res_s2_closed, s2_leak_*_closed, li_res_s2_closed_nh); and
closed_share_TERM (loop, rb, m1, m2, tank, buffer); the transistors' nf_transistors_db and
s21_transistors_db; M1's, M2's and Msf's gm, gds, Cgs, Cgd and drain-noise gamma; the node
capacitances at d1, s2 and dl, the tank's R, C and resonance at the trimmed code; the buffer's gain
and output noise; the noise parameters (fmin_db, rn_ohm, gamma_opt_mag, gamma_opt_deg); the cut's
sizes (block_wires, block_caps: the wire resistors and wiring capacitors in the blocks; wires_left:
those away from the model's nodes, in none) and each block's route on each signal net as its
devices draw it (route_BLOCK_NET_ohm, at the corner's wire scale). MOS form
rfmode=0 with M1's gate resistance as an explicit element (cells/wisla.spice), as in the rf bench.
The parameters are kept in the run folder as model_parameters.json.
"""
import cmath
import json
import math

import numpy as np

from fixture import (BenchError, F0, board, deck, gate_resistance, main, op_values, record, run, run_sessions, setting,
                     top_value, trim_codes)
from wisla import blocks, model, noise, rawfile

RM = 1.0   # ohm, noiseless: the sense resistor at a port whose short-circuit noise is read
QUAD_C = 1e-12   # F, the quadrature node's capacitor (the buffer's correlation)

NOISE = "noise v(rfout) vs1 lin 3 5.45e9 5.55e9"
# the DC levels the blocks' ports are held at, read from the whole circuit's operating point
PORT_NETS = ("g1", "s1", "d1", "s2", "dl", "rfg", "vcas", "vb1", "vbsf", "xbias_vcr", "xbias_s2r", "xbias_d2r",
             "xbuf_so")
CORE_PINS = ("rfg", "s1", "d1", "s2", "dl", "rfout", "vdd_rf", "vdd", "vss", "iref")


def net_paths(ex, hubs):
    """Where each port net's DC level is read in the whole-circuit deck: a core pin is a node of
    Xdut; another net is read inside Xdut.Xcore at its hub (g1, vcas) or at its own name (or first
    sub-node) on the extraction."""
    paths = {}
    for net in PORT_NETS:
        if net in CORE_PINS:
            paths[net] = f"xdut.{net}"
        else:
            paths[net] = f"xdut.xcore.{hubs.get(net) or ex.dc_node(net)}"
    return paths


def dc_level(net, op, vdd, code=None):
    """The DC level a block's port is held at: the operating point's, a supply, or a trim pin's."""
    if net in ("vdd", "vdd_rf"):
        return vdd
    if net.startswith("tf"):
        return vdd if (code >> int(net[2])) & 1 else 0.0
    if net == "rfout":
        return 0.0
    return op[net]


# name: (AC ports, the ports whose short-circuit noise is read: one, or two with their correlation)
MEASURE = {
    "m1": (["g1", "d1", "s1"], ["d1"]),
    "m2": (["vcas", "dl", "s2"], ["dl"]),
    "msf": (["dl", "vdd", "xbuf_so"], ["vdd"]),
    "buffer": (["dl", "rfout"], ["dl", "rfout"]),
    "cin": (["rfg", "g1"], []),
    "rb": (["g1"], []),
    "rsh": (["dl"], []),
    "vcas": (["vcas"], []),
    "bank": (["dl"], []),
}


def cuts(netlist_text):
    """The blocks cut from the extraction: ({block: (subcircuit text, ports)}, the wiring
    capacitances left at the model's nodes, the extraction, the hubs, and the cut's sizes)."""
    ex = blocks.Extraction(netlist_text)
    groups = noise.extracted_groups(netlist_text)
    result, placed, hubs = blocks.lna_partition(ex, groups)
    subckts, taken, wires = {}, set(), set()
    for name, part in result.items():
        text, _, caps = blocks.cut(ex, part, placed, hubs, f"blk_{name}")
        subckts[name] = (text, part["block"].ports)
        taken |= caps
        wires |= part["wires"]
    msf, msf_owner = blocks.partition(ex, [blocks.msf_block(groups)], hubs, blocks.ROUTED)
    text, _, _ = blocks.cut(ex, msf["msf"], blocks.place_caps(ex, msf, msf_owner, hubs, blocks.SIGNAL), hubs,
                            "blk_msf")
    subckts["msf"] = (text, msf["msf"]["block"].ports)
    sizes = {"block_wires": len(wires), "block_caps": len(taken),
             "wires_left": sum(1 for w in ex.wires if w[0] not in wires)}
    for name, part in result.items():     # each block's route on each signal net, as its devices draw it
        for net, (_, ohms) in sorted(part["route_error"].items()):
            if net in blocks.SIGNAL and ohms > 0:
                sizes[f"route_{name}_{net}_ohm"] = ohms
    return subckts, blocks.wiring(ex, model.SIGNAL_NODES, taken), ex, hubs, sizes


def blocks_deck(corner, subckts, op):
    """The deck of every block at its terminal voltages, and what each block's sources are."""
    lines, layout = [], {}
    instances = [(name, name) for name in subckts if name != "bank"] + [(f"bank{k}", "bank") for k in range(8)]
    for name, sub in instances:
        text, ports = subckts[sub]
        if name == sub or name == "bank0":
            lines.append(text)
        ac, noisy = MEASURE[sub]
        code = int(name[4:]) if sub == "bank" else None
        inst_nets, sources = [], {}
        for port in ports:
            node = f"{name}_{port}"
            inst_nets.append(node)
            level = dc_level(port, op, corner.vdd, code)
            if port in noisy:
                lines += [f"V{name}_{port} {node}_m 0 dc {level} ac 0", f"R{name}_{port} {node}_m {node} {RM} noisy=0"]
            else:
                lines.append(f"V{name}_{port} {node} 0 dc {level} ac 0")
            sources[port] = f"v{name}_{port}".lower()
        lines.append(f"X{name} {' '.join(inst_nets)} blk_{sub}")
        if len(noisy) == 2:
            # noiseless outputs whose .noise densities give the two ports' correlation: their sum,
            # and the first plus kappa times the second, kappa = g / (j w C + 1/R), with g = w C and
            # R = 1 / (w C) at 5.5 GHz (an RC node fed by a transconductance; kappa is read from the
            # .ac runs)
            a, b = (f"{name}_{port}" for port in noisy)
            wc = 2 * math.pi * F0 * QUAD_C
            lines += [f"B{name}_sum {name}_nsum 0 v = v({a}) + v({b})",
                      f"G{name}_quad 0 {name}_nq {b} 0 {wc:.12g}", f"C{name}_quad {name}_nq 0 {QUAD_C}",
                      f"R{name}_quad {name}_nq 0 {1 / wc:.12g} noisy=0",
                      f"B{name}_quad {name}_nquad 0 v = v({a}) + v({name}_nq)"]
        layout[name] = {"ports": ports, "ac": ac, "noise": noisy, "sources": sources}
    return "\n".join(lines), layout


def measure_blocks(corner, subckts, op):
    """Each block's Y at 5.5 GHz (three .ac runs, on KLU) and the noise ports' short-circuit
    densities (.noise, on Sparse, in a second session beside it)."""
    circuit, layout = blocks_deck(corner, subckts, op)
    ctl = []
    runs = max(len(b["ac"]) for b in layout.values())
    vectors = []
    for name, b in layout.items():
        vectors += [f"i({b['sources'][p]})" for p in b["ac"]] + [f"v({name}_{p})" for p in b["ac"]]
        if len(b["noise"]) == 2:
            vectors.append(f"v({name}_nq)")
    for k in range(runs):
        for name, b in layout.items():
            for j, port in enumerate(b["ac"]):
                ctl.append(f"alter @{b['sources'][port]}[acmag] = {1 if j == k else 0}")
        ctl += [f"ac lin 1 {F0} {F0}", f"write blocks_ac{k}.raw {' '.join(vectors)}"]
    nctl = []
    for name, b in layout.items():
        outputs = {port: f"{name}_{port}" for port in b["noise"]}
        if len(b["noise"]) == 2:
            outputs.update(sum=f"{name}_nsum", quad=f"{name}_nquad")
        for key, node in outputs.items():
            nctl += [f"noise v({node}) {b['sources'][b['ac'][0]]} lin 2 {F0} {F0 * 1.001}",
                     "setplot previous", f"write blocks_noise_{name}_{key}.raw onoise_spectrum"]
    title = "model: blocks cut from the extracted core, at the corner's operating point"
    run_sessions({
        "model_blocks_ac": deck(title, corner.header_path, circuit, "\n".join(ctl), netlist="/dev/null", top=[],
                                solver="klu"),
        "model_blocks_noise": deck(title, corner.header_path, circuit, "\n".join(nctl), netlist="/dev/null", top=[],
                                   solver="sparse"),
    }, corner.dir, workers=2)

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
        density = lambda key: noise_density(corner.dir / f"blocks_noise_{name}_{key}.raw")  # noqa: E731
        if len(b["noise"]) == 1:
            jn = b["ac"].index(b["noise"][0])
            # the port's voltage over the sense resistor in parallel with the block's own Y
            entry["s_sc"] = float(density(b["noise"][0]) * abs(1 / RM + y[jn, jn]) ** 2)
        elif len(b["noise"]) == 2:
            if b["noise"] != b["ac"]:
                raise BenchError(f"block {name}: its two noise ports must be its AC ports")
            kb = b["ac"].index(b["noise"][1])
            kappa = rawfile.vector(plots[kb], f"v({name}_nq)")[0] / v[kb, kb]
            c = correlation(density(b["noise"][0]), density(b["noise"][1]), density("sum"), density("quad"), kappa)
            a = y + np.eye(2) / RM          # the ports' voltages over the sense resistors: (Y + G) v = i
            c = a @ c @ a.conj().T
            entry["s_ports"] = {"re": c.real.tolist(), "im": c.imag.tolist()}
            entry["s_sc"] = float(c[1, 1].real)
        result[name] = entry
    return result


def noise_density(path):
    """The output noise power density (V^2/Hz) at 5.5 GHz, the first point of a .noise run."""
    nz = rawfile.read_raw(path)
    return float(rawfile.vector(nz, "onoise_spectrum", plot_name="Noise Spectral Density Curves").real[0]) ** 2


def correlation(s_a, s_b, s_sum, s_quad, kappa):
    """E[v v^H] of two noise voltages a and b from the densities of a, b, a + b and a + kappa b:
        S_sum  = S_a + S_b + 2 Re(c),     S_quad = S_a + |kappa|^2 S_b + 2 Re(kappa* c),  c = E[a b*].
    A kappa with no imaginary part gives no Im(c); a set of densities whose correlation is over
    Cauchy-Schwarz's bound is not of one pair of voltages. Both fail."""
    for value in (s_a, s_b, s_sum, s_quad):
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"a noise density of {value!r}")
    if not abs(kappa.imag) > 0.1 * abs(kappa):
        raise BenchError(f"the quadrature output's ratio {kappa:.4g} is not in quadrature")
    re = (s_sum - s_a - s_b) / 2
    im = ((s_quad - s_a - abs(kappa) ** 2 * s_b) / 2 - kappa.real * re) / kappa.imag
    ab = re + 1j * im
    if abs(ab) ** 2 > s_a * s_b * (1 + 1e-3):
        raise BenchError(f"the correlation {ab:.4g} is over the bound of the densities {s_a:.4g} and {s_b:.4g}")
    return np.array([[s_a, ab], [np.conj(ab), s_b]])


def transistors(corner, tb, tf, paths):
    """The whole circuit at the corner and codes: the operating point at the blocks' port nets
    (paths: {net: node in the deck}), NF and S21 at 5.5 GHz (one session on Sparse, for .noise)."""
    names = sorted(paths) + ["icore"]
    lines = [*setting(corner.vdd, tb, tf), "op"]
    for k, net in enumerate(sorted(paths)):
        lines.append(record("op_v", k, f"v({paths[net]})"))
    lines += ["let icore = -i(vdd_rf)", record("op_v", len(paths), "icore"),
              "alter @vs1[acmag] = 1", "alter @vs2[acmag] = 0", f"ac lin 1 {F0} {F0}", "write tr_ac.raw v(rfout)",
              NOISE, "setplot previous", "write tr_noise.raw inoise_spectrum"]
    values = op_values(run(deck("model: the transistors at the trimmed codes", corner.header_path, board(),
                                "\n".join(lines), solver="sparse"), corner.dir, "model_transistors"), "op_v")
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


def parameters_at(corner, netlist_text, tb, tf, cut=None):
    """The transistors at the corner and codes, then the blocks at that operating point: the
    model's parameters, the blocks' measurements, and the transistors' NF and S21. `cut` is
    cuts(netlist_text), which a caller at several codes makes once."""
    subckts, wiring_f, ex, hubs, sizes = cut or cuts(netlist_text)
    op, nf_tr, s21_tr = transistors(corner, tb, tf, net_paths(ex, hubs))
    measured = measure_blocks(corner, subckts, op)
    parameters = {
        "corner": corner.name, "temp_c": corner.temp, "vdd": corner.vdd, "tb": tb, "tf": tf, "f_hz": F0,
        "lg_h": top_value("XLg", "l"), "ls_h": top_value("XLs", "l"), "li_h": top_value("XLi", "l"),
        "ld_h": top_value("XLd", "l"), "rg_ohm": gate_resistance(corner.netlist),
        "blocks": {
            "m1": {**measured["m1"], "s_id": measured["m1"]["s_sc"]},
            "m2": {**measured["m2"], "s_id": measured["m2"]["s_sc"]},
            "buffer": measured["buffer"],
            **{name: measured[name] for name in ("cin", "rb", "rsh", "vcas")},
            "bank": {str(k): measured[f"bank{k}"] for k in range(8)},
        },
        "wiring_f": wiring_f,
        "hubs": hubs,
        "cut": sizes,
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
    closed = model.closed_forms(p, tf)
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
        # the design's closed forms (wisla.model, module header) beside the network's own figures
        "nf_closed_db": closed["nf_db"],
        "s21_closed_db": closed["s21_db"],
        "q_in_closed": closed["q_in"],
        "c_in_closed_ff": 1e15 * closed["c_in_f"],
        "ft_closed_ghz": closed["wt"] / (2 * math.pi * 1e9),
        "ls_closed_nh": 1e9 * closed["ls_h"],
        "re_zin_closed_ohm": closed["re_ohm"],
        "re_zin_ohm": fig["zin"].real,
        "gm_in_closed_ms": 1e3 * closed["gm_s"],
        "gm_in_ms": 1e3 * fig["gm_in_s"],
        "cascode_t_closed": closed["cascode_t"],
        "cascode_t": fig["cascode_t"],
        "cascode_t_li0_closed": closed["cascode_t_li0"],
        "cascode_t_res_s2_closed": closed["cascode_t_res_s2"],
        "li_res_s2_closed_nh": 1e9 * closed["li_res_s2_h"],
        "s2_leak_closed": closed["s2_leak"],
        "s2_leak_li0_closed": closed["s2_leak_li0"],
        "s2_leak_res_s2_closed": closed["s2_leak_res_s2"],
        "rp_closed_ohm": closed["rp_ohm"],
        "z_dl_ohm": fig["z_dl_ohm"],
        "asf": fig["asf"],
        **{f"closed_share_{name}": value for name, value in closed["shares"].items()},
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
        **parameters["cut"],
    }
    return {k: (float(v) if isinstance(v, (float, np.floating)) else v) for k, v in figures.items()}


if __name__ == "__main__":
    main(body)
