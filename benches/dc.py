"""dc bench: bias trim at the production condition, then the operating point at the corner.

One ngspice session is one sample (one mismatch draw, never reloaded: codes and supplies are
changed in place by `alter`, the temperature by `option temp`): it reads the core current for
tb = 0..15 at the production condition (27 C, 1.2 V, the corner's process and passives) and keeps
the code nearest 3.0 mA itself (fixture.keep_nearest, ties to the lower code); then the operating
point at the corner's own temperature and supply for that code and for the untrimmed tb = 8; then
code 0 at the production condition once more, which must repeat its first current to 1e-5 (a
second draw or a second state would move it by far more). Python picks the code again from the
sixteen currents (trim.bias_code, on the values printed to 16 figures) and fails unless it is the
session's. The session runs on KLU and goes straight to gmin stepping (fixture.SOLVERS).
Figures: icore_error_pct, p_mw (vdd and vdd_rf, reference current included), m1_vds_v (d1 to s1),
tb_code, and beside them the untrimmed ones at tb = 8.

The replica's cascode copy (the M2 copy in bias_dac, gate vcas, source s2r) and the PMOS feed into
its drain: at both operating points every finger's own Vds and Vdsat (the PSP model's operating-point
values vds and vdss, which it gives in the finger's own orientation, so a finger drawn with drain and
source swapped reads the same) are recorded, and the finger with the least Vds - Vdsat is reported:
m2copy_vds_v, m2copy_vdsat_v, m2copy_margin_v (and _untrimmed), m2copy_fingers; for the feed,
feed_vsd_v, feed_vdsat_v and feed_margin_v, its Vsd the source-drain voltage of its least-margin
finger. The fingers are found by their nets in the netlist that the deck simulates (replica_fingers):
the schematic's subcircuits, or the flat extraction, whose devices are renumbered.
"""
import re

from fixture import (DEFAULT_TB, DEFAULT_TF, ICORE_TARGET, BenchError, at_kept_code, board, deck, exact_values,
                     keep_nearest, main, nearest_start, op_values, record, record_exact, record_kept, run, setting)
from wisla import trim
from wisla.blocks import base, device_nets

TRIMMED, UNTRIMMED = 0, 1   # the keys of the corner's two operating points in the values file
CORE_PATH = "xdut.xcore"    # the core's instance path under the board (fixture.board, cells/wisla.spice)
KIT_MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}   # kit subcircuit: its PSP instance
COPY_GATE, COPY_SOURCE, FEED_GATE = "vcas", "xbias_s2r", "xbias_pd"   # nets, as the flat extraction names them


def _subcircuits(netlist_text):
    """{name: (ports, [element words])} of a netlist, continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", netlist_text)
    subckts, current = {}, None
    for line in text.splitlines():
        words = line.split(";", 1)[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if len(words) < 2:
                raise BenchError(f"unreadable subcircuit line: {line!r}")
            current = words[1].lower()
            subckts[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None and key[0] == "x":
            subckts[current][1].append(words)
    return subckts


def _kit_devices(subckts, name, path, nets, prefix="", depth=0):
    """Every kit MOS finger under subcircuit `name`, as (ngspice instance path, model, [d, g, s] nets),
    the nets named as the flat extraction names them (a net n inside instance Xbias is xbias_n; a
    port takes its parent's net; Magic's sub-node suffix __... dropped)."""
    if depth > 10:
        raise BenchError(f"subcircuit {name} nests more than 10 levels")
    ports, elements = subckts[name]
    devices = []
    for words in elements:
        local, model = device_nets(words)
        inst = words[0].lower()
        mapped = [nets.get(base(n), base(n)) for n in local]
        if model in KIT_MOS:
            if len(mapped) != 4:
                raise BenchError(f"MOS line {' '.join(words)!r} has {len(mapped)} nets, not 4")
            leaf = KIT_MOS[model]   # ngspice names a device inside subcircuits by its letter first: n.x1.x2.nname
            devices.append((f"{leaf[0]}.{path}.{inst}.{leaf}", model, mapped[:3]))
        elif model in subckts:
            sub_ports = subckts[model][0]
            if len(sub_ports) != len(mapped):
                raise BenchError(f"instance {inst} of {model}: {len(mapped)} nets for {len(sub_ports)} ports")
            inner = dict(zip(sub_ports, mapped))
            for n in _inner_nets(subckts, model):
                inner[n] = f"{prefix}{inst}_{n}"
            devices += _kit_devices(subckts, model, f"{path}.{inst}", inner, f"{prefix}{inst}_", depth + 1)
    return devices


def _inner_nets(subckts, name):
    """The nets of subcircuit `name` that are not its ports."""
    ports, elements = subckts[name]
    nets = set()
    for words in elements:
        nets.update(base(n) for n in device_nets(words)[0])
    return nets - set(ports)


def replica_fingers(netlist_text):
    """The M2 copy's fingers and the PMOS feed's fingers into its drain, from the netlist that the deck
    simulates: ({"copy": [paths], "feed": [paths]}, the copy's drain net).

    The copy: NMOS fingers with gate vcas and one end on the replica's s2r (the core's M2 has its
    source on s2); its drain is their other end, one net for all of them. The feed: PMOS fingers with
    gate on the mirror's diode (pd) and one end on that drain net. A netlist with no such finger, or
    with the copy's fingers on more than one drain net, fails."""
    subckts = _subcircuits(netlist_text)
    if "wisla_core" not in subckts:
        raise BenchError("the netlist holds no subcircuit wisla_core")
    core_ports = subckts["wisla_core"][0]
    devices = _kit_devices(subckts, "wisla_core", CORE_PATH, {p: p for p in core_ports})
    copy, drains = [], set()
    for path, model, (d, g, s) in devices:
        if model == "sg13_lv_nmos" and g == COPY_GATE and COPY_SOURCE in (d, s):
            copy.append(path)
            drains.add(s if d == COPY_SOURCE else d)
    if not copy:
        raise BenchError("no finger of the replica's M2 copy (gate vcas, one end on s2r) in the netlist")
    if len(drains) != 1 or COPY_SOURCE in drains:
        raise BenchError(f"the M2 copy's fingers have their drains on {sorted(drains)}, not one net")
    drain = drains.pop()
    feed = [path for path, model, (d, g, s) in devices
            if model == "sg13_lv_pmos" and g == FEED_GATE and drain in (d, s)]
    if not feed:
        raise BenchError(f"no PMOS finger of the mirror (gate pd) feeds the M2 copy's drain net {drain}")
    return {"copy": copy, "feed": feed}, drain


def finger_lines(fingers, key):
    """Control lines after an operating point: each finger's vds and vdss recorded under key."""
    lines = []
    for group, paths in fingers.items():
        for k, path in enumerate(paths):
            lines += [record(f"{group}_vds_{k}", key, f"@{path}[vds]"),
                      record(f"{group}_vdsat_{k}", key, f"@{path}[vdss]")]
    return lines


def least_margin(log, fingers, group, key):
    """(Vds, Vdsat) of the group's finger with the least Vds - Vdsat at operating point key; every
    finger must have both values, positive and finite (a PSP Vds is the finger's own, never negative)."""
    worst = None
    for k in range(len(fingers[group])):
        vds, vdsat = op_values(log, f"{group}_vds_{k}").get(key), op_values(log, f"{group}_vdsat_{k}").get(key)
        if vds is None or vdsat is None:
            raise BenchError(f"{group} finger {fingers[group][k]}: no vds or vdss at operating point {key}")
        if not (0 <= vds < 10 and 0 < vdsat < 10):
            raise BenchError(f"{group} finger {fingers[group][k]}: vds {vds!r} V, vdss {vdsat!r} V")
        if worst is None or vds - vdsat < worst[0] - worst[1]:
            worst = (vds, vdsat)
    return worst


def corner_op(key, fingers):
    """Control lines: an operating point and its figures, recorded under key."""
    return ["op", "let icore = -i(vdd_rf)", "let p = -v(vdd)*(i(vdd) + i(vdd_rf))",
            "let vds1 = v(xdut.d1) - v(xdut.s1)",
            record("icore", key, "icore"), record("power", key, "p"), record("vds1", key, "vds1"),
            *finger_lines(fingers, key)]


def body(corner):
    fingers, _ = replica_fingers(corner.netlist.read_text())
    lines = [f"option temp = {trim.TRIM_TEMP}", *nearest_start()]
    for code in trim.BIAS_CODES:
        lines += [*setting(trim.TRIM_VDD, code, DEFAULT_TF), "op", "let icore = -i(vdd_rf)",
                  *record_exact("trim_icore", code, "icore"), *keep_nearest(code, "icore", ICORE_TARGET)]
    lines += [record_kept("kept"), f"option temp = {corner.temp}",
              *at_kept_code(trim.BIAS_CODES, lambda code: setting(corner.vdd, code, DEFAULT_TF)), *corner_op(TRIMMED, fingers),
              *setting(corner.vdd, DEFAULT_TB, DEFAULT_TF), *corner_op(UNTRIMMED, fingers),
              f"option temp = {trim.TRIM_TEMP}", *setting(trim.TRIM_VDD, 0, DEFAULT_TF), "op",
              "let icore = -i(vdd_rf)", *record_exact("again_icore", 0, "icore")]
    log = run(deck("bias trim and dc figures, one sample", corner.header_path, board(), "\n".join(lines),
                   solver="klu"), corner.dir, "dc")
    trimmed = exact_values(log, "trim_icore")
    tb = trim.bias_code(trimmed, ICORE_TARGET)
    kept = op_values(log, "kept").get(0)
    if kept != tb:
        raise BenchError(f"the session kept code {kept}, the trim's rule on its currents gives {tb}")
    again = exact_values(log, "again_icore").get(0)
    if again is None or abs(again - trimmed[0]) > 1e-5 * abs(trimmed[0]):
        raise BenchError(f"code 0 at the production condition gave {trimmed.get(0)} A and then {again} A: "
                         "the operating point did not come back to the same state")
    icore, power, vds1 = op_values(log, "icore"), op_values(log, "power"), op_values(log, "vds1")
    if any(sorted(values) != [TRIMMED, UNTRIMMED] for values in (icore, power, vds1)):
        raise BenchError("the corner's operating points did not give every figure at both codes")
    error = lambda key: 100 * (icore[key] - ICORE_TARGET) / ICORE_TARGET  # noqa: E731
    copy = {key: least_margin(log, fingers, "copy", key) for key in (TRIMMED, UNTRIMMED)}
    feed = least_margin(log, fingers, "feed", TRIMMED)
    return {
        "icore_error_pct": error(TRIMMED),
        "p_mw": power[TRIMMED] * 1e3,
        "m1_vds_v": vds1[TRIMMED],
        "tb_code": tb,
        "icore_ma": icore[TRIMMED] * 1e3,
        "icore_trim_condition_ma": trimmed[tb] * 1e3,
        "icore_error_untrimmed_pct": error(UNTRIMMED),
        "p_untrimmed_mw": power[UNTRIMMED] * 1e3,
        "m1_vds_untrimmed_v": vds1[UNTRIMMED],
        "m2copy_vds_v": copy[TRIMMED][0],
        "m2copy_vdsat_v": copy[TRIMMED][1],
        "m2copy_margin_v": copy[TRIMMED][0] - copy[TRIMMED][1],
        "m2copy_margin_untrimmed_v": copy[UNTRIMMED][0] - copy[UNTRIMMED][1],
        "m2copy_fingers": len(fingers["copy"]),
        "feed_vsd_v": feed[0],
        "feed_vdsat_v": feed[1],
        "feed_margin_v": feed[0] - feed[1],
    }


if __name__ == "__main__":
    main(body)
