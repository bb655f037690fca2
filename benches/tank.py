"""tank bench: the drain tank's budget at dl, at the corner (make tank-budget, outside CI).

The whole circuit at the corner, bias code from the production trim, the bank at its default code
(tf = 3), on signoff's netlist (the core extracted with resistance at the corner's wire scale):
  whole     a quiet test current of 1 A (ac) into dl, the input quiet, less Ld's current
            (v(dl)/Z_Ld, vdd_rf at AC ground): Y_tank = G + jwC, the tank without Ld (node.py's
            measure with Ld as the branch taken out).
Each element alone, on the cells' schematic at the operating point that the whole circuit gives
(one M2 finger's and one tail finger's terminal voltages, v(dl)), driven at dl by 1 V (ac):
  m2        the cascode (lna_stage's XM2) with its source at AC ground: its drain's C and G
  buffer    sf_buffer (Msf, its tail at the tail's vgs, Cout into 50 ohm): its gate's C and G
  bank      cap_bank at tf = 3 (three units on): its C and G
  rsh       Rsh (wisla_core's XRsh) with its vdd_rf end at AC ground
  wiring    the extraction's capacitors with a terminal on dl (sum; none on a schematic netlist)
  Ld        the parallel form of Ld's loss: (R^2 + (wL)^2)/R with R = wL/10 (ind_q10)
The rest (C and G of the whole less the parts) holds M2's output as its source network makes it,
the pull-ups, Rsh's body and what the schematic decks leave out.
Figures (at 5.5 GHz): c_total_ff, c_m2_ff, c_buffer_ff, c_bank_ff, c_wiring_ff, c_rest_ff;
r_total_ohm (the whole tank with Ld's loss), r_ld_ohm, r_rsh_ohm, r_bank_ohm, r_buffer_ohm,
r_rest_ohm; f_tank_ghz = 1/(2 pi sqrt(Ld C_total)); tb_code, tf_code. The table is written to
tank_<corner>.md in the run folder.
"""
import math
import re

import numpy as np

from fixture import (DEFAULT_TF, F0, ROOT, BenchError, board, deck, ind_q10_r, ind_q10_z, main, run, run_sessions, setting,
                     top_value, trim_bias)
from wisla import MeasureError, ngspice, node, rawfile, sparams

W0 = 2 * math.pi * F0
SWEEP = "ac lin 15 5.15e9 5.85e9"
PROBE = ["Iprobe_dl 0 xdut.dl dc 0 ac 1"]


def mos_on(netlist, drain_net, gate_net=None):
    """The (name, gate node) of the extraction's (or schematic's) MOS instances with a source/drain
    terminal on drain_net (Magic's NET or NET__suffix) and, if given, the gate on gate_net."""
    names = []
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0][0] in "Xx" or not re.match(r"sg13_lv_[np]mos$", words[5]):
            continue
        d, g, s = words[1], words[2], words[3]
        on = lambda n, net: n == net or n.startswith(net + "__")  # noqa: E731
        if (on(d, drain_net) or on(s, drain_net)) and (gate_net is None or on(g, gate_net)):
            names.append((words[0], g))
    return names


def wiring_capacitance(netlist, net="dl"):
    """Sum of the netlist's capacitors (C lines) with a terminal on NET or its sub-nodes, in F."""
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc" and any(w == net or w.startswith(net + "__") for w in words[1:3]):
            try:
                total += ngspice.spice_number(words[3], units=("", "f"))
            except MeasureError:
                raise BenchError(f"unreadable capacitor: {line!r}") from None
    return total


def cell_line(cell, instance):
    """An instance line of a cell's SPICE (read, not copied)."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = re.search(rf"(?m)^{instance}\s.*$", text)
    if not found:
        raise BenchError(f"cells/{cell}.spice has no {instance}")
    return found[0].split(";")[0]


def admittance(path, source):
    """Y at 5.5 GHz of the element driven by the 1 V (ac) source `source` (its current flows out of +)."""
    plots = rawfile.read_raw(path)
    f = rawfile.vector(plots, "frequency").real
    y = -rawfile.vector(plots, f"i({source})")
    return complex(sparams.value_at(f, y, F0))


def body(corner):
    tb, _ = trim_bias(corner)
    tf = DEFAULT_TF
    netlist = corner.netlist.read_text()
    m2 = mos_on(netlist, "dl", "vcas")
    if not m2:
        raise BenchError("no MOS finger of M2 (drain on dl, gate on vcas) in the netlist")
    tail = mos_on(netlist, "vss", "vbsf")
    if not tail:
        raise BenchError("no finger of the follower's tail (gate on vbsf) in the netlist")
    ld = top_value("XLd", "l")
    # node voltages, not the device's own vgs: an extracted finger may list its source and drain
    # either way round
    control = [*setting(corner.vdd, tb, tf), "op",
               f"let v_vcas = v(xdut.xcore.{m2[0][1]})", f"let v_vbsf = v(xdut.xcore.{tail[0][1]})",
               "let v_dl = v(xdut.dl)", "let v_s2 = v(xdut.s2)",
               "set numdgt=15", "print v_vcas v_vbsf v_dl v_s2 > tank_op.txt",
               "alter @vs1[acmag] = 0", SWEEP, "write tank_whole.raw v(xdut.dl)"]
    run(deck("the tank at dl, whole circuit", corner.header_path, "\n".join([board(tb, tf), *PROBE]),
             "\n".join(control), solver="klu"), corner.dir, "tank_whole")
    op = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", (corner.dir / "tank_op.txt").read_text()))
    try:
        op = {k: float(op[k]) for k in ("v_vcas", "v_vbsf", "v_dl", "v_s2")}
    except (KeyError, ValueError) as error:
        raise BenchError(f"tank_op.txt: unreadable operating point ({error})") from None
    if not (0 < op["v_s2"] < op["v_vcas"] < corner.vdd and op["v_s2"] < op["v_dl"]):
        raise BenchError(f"M2's operating point {op} is not a cascode's")

    whole = rawfile.read_raw(corner.dir / "tank_whole.raw")
    f = rawfile.vector(whole, "frequency").real
    v_dl = rawfile.vector(whole, "v(xdut.dl)")
    z_ld = ind_q10_z(f, ld)
    y = (1.0 - v_dl / z_ld) / v_dl
    y_total = complex(sparams.value_at(f, y, F0))
    c_total = node.capacitance(f, 1.0, v_dl, np.zeros_like(v_dl), z_ld, F0)

    vd, vs = op["v_dl"], op["v_s2"]
    vdd = corner.vdd
    m2_line = cell_line("lna_stage", "XM2").split()
    rsh_line = cell_line("wisla_core", "XRsh").split()
    parts = {
        "m2": ["Vd d 0 dc {vd} ac 1".format(vd=vd), f"Vg g 0 {op['v_vcas']}", f"Vs s 0 {vs}",
               "XM2 d g s 0 " + " ".join(m2_line[5:])],
        "buffer": [f"Vd d 0 dc {vd} ac 1", f"Vdd vdd 0 {vdd}", f"Vb vbsf 0 {op['v_vbsf']}", "Rl rfout 0 50",
                   f".include {ROOT / 'cells' / 'sf_buffer.spice'}", "Xbuf d rfout vbsf vdd 0 sf_buffer"],
        "bank": [f"Vd d 0 dc {vd} ac 1", f"Vdd vdd 0 {vdd}",
                 *[f"Vt{k} tf{k} 0 {vdd if (tf >> k) & 1 else 0}" for k in range(3)],
                 f".include {ROOT / 'cells' / 'cap_bank.spice'}", "Xbank d tf0 tf1 tf2 vdd 0 cap_bank"],
        "rsh": [f"Vd d 0 dc {vd} ac 1", f"Vr r 0 {vdd}", "XRsh d r 0 " + " ".join(rsh_line[4:])],
    }
    decks = {}
    for name, lines in parts.items():
        decks[f"tank_{name}"] = "\n".join([f"* the tank's budget: {name} alone", f".include {corner.header_path}",
                                           *lines, ".control", "option klu", "op", SWEEP,
                                           f"write tank_{name}.raw i(vd)", ".endc", ".end", ""])
    run_sessions(decks, corner.dir)
    y_part = {name: admittance(corner.dir / f"tank_{name}.raw", "vd") for name in parts}
    c_wiring = wiring_capacitance(netlist)
    c = {name: y_part[name].imag / W0 for name in parts}
    g = {name: y_part[name].real for name in parts}
    r_ld_series = ind_q10_r(ld)
    r_ld = (r_ld_series ** 2 + (W0 * ld) ** 2) / r_ld_series
    g_rest = y_total.real - g["buffer"] - g["bank"] - g["rsh"]
    figures = {
        "c_total_ff": c_total * 1e15,
        "c_m2_ff": c["m2"] * 1e15,
        "c_buffer_ff": c["buffer"] * 1e15,
        "c_bank_ff": c["bank"] * 1e15,
        "c_wiring_ff": c_wiring * 1e15,
        "c_rest_ff": (c_total - c["m2"] - c["buffer"] - c["bank"] - c_wiring - c["rsh"]) * 1e15,
        "c_rsh_ff": c["rsh"] * 1e15,
        "r_total_ohm": 1 / (y_total.real + 1 / r_ld),
        "r_ld_ohm": r_ld,
        "r_rsh_ohm": 1 / g["rsh"],
        "r_bank_ohm": 1 / g["bank"],
        "r_buffer_ohm": 1 / g["buffer"],
        "r_rest_ohm": 1 / g_rest if g_rest > 0 else float("inf"),
        "g_m2_source_grounded_ms": g["m2"] * 1e3,
        "f_tank_ghz": node.resonance(ld, c_total) / 1e9,
        "tb_code": tb,
        "tf_code": tf,
    }
    if not math.isfinite(figures["r_rest_ohm"]):
        raise BenchError(f"the parts' conductance exceeds the whole tank's ({g_rest:.3g} S left)")
    rows = [("M2's drain (source at AC ground)", "c_m2_ff", None), ("Msf's gate (the buffer into 50 ohm)", "c_buffer_ff", "r_buffer_ohm"),
            (f"the bank at tf = {tf}", "c_bank_ff", "r_bank_ohm"), ("dl's wiring (the extraction's capacitors)", "c_wiring_ff", None),
            ("Rsh", "c_rsh_ff", "r_rsh_ohm"), (f"Ld's loss ({ld * 1e9:.3g} nH, Q 10, parallel form)", None, "r_ld_ohm"),
            ("the rest: M2's output with its source network, pull-ups, bodies", "c_rest_ff", "r_rest_ohm"),
            ("the whole tank", "c_total_ff", "r_total_ohm")]
    table = [f"Tank at dl, {corner.name}, 5.5 GHz, tb = {tb}, tf = {tf} (benches/tank.py on {corner.netlist.name})", "",
             "| part | C (fF) | parallel R (ohm) |", "|---|---|---|"]
    for label, ck, rk in rows:
        table.append(f"| {label} | {figures[ck]:.1f} | " if ck else f"| {label} | - | ")
        table[-1] += f"{figures[rk]:.0f} |" if rk else "- |"
    (corner.dir / f"tank_{corner.name}.md").write_text("\n".join(table) + "\n")
    return figures


if __name__ == "__main__":
    main(body)
