"""Interstage inductor study: NF, S21, S11, |Z_d1|, Re(Zin) and K against Li, each point re-matched.

Run from the project's root: python3 benches/li_study.py (outside CI). It writes the corner
headers (benches/blocks/headers.py), then at typical and slow_hot:

  1. snapshots the cells (cells/*.spice that wisla_core uses, wisla.spice, ind_q10.spice) into
     build/li_study/cells/ and prints their md5 sums, so that one run sees one state of the cells;
  2. nominal design (Lg, Ls, Li as cells/wisla.spice has them): the production bias code at the
     trim condition (27 C, 1.2 V, the corner's process and passives; the rf bench's trim rule), held
     for the whole corner, and the bank code at that bias;
  3. the cascode node's capacitance at typical: a test current into s2 (input quiet), less the
     current that leaves s2 through Li, over v(s2); C = Im(Y)/w at 5.5 GHz, with M2's drain held at
     AC ground (the node's own capacitance; Li_res = 1/(w0^2 C)) and in circuit (printed: through
     gds2 the tank's reactance adds to Im(Y), so it swings across the band);
  4. Li from a short (1 pH) to 1.2 Li_res, about 10 points (the cells' Li and the in-circuit
     resonant value among them). At each point a copy of cells/wisla.spice in the point's folder,
     Li set and Lg, Ls as parameters:
       - match: Lg and Ls (ind_q10 each) that minimise the worst S11 from 5.25 to 5.75 GHz at the
         corner and the nominal codes. Ls is searched (a log grid, then refinements; at most 60
         simulations, 38 used); for each Ls the impedance after Lg is simulated once and the best
         Lg found from it exactly (Lg is in series and carries no DC), and a last simulation with
         that Lg checks the prediction. S11 alone is the aim: gain and noise are not traded in;
       - trim: the bank code whose S21 peak lies nearest 5.5 GHz at the trim condition, at the
         held bias code (the production frequency trim's rule);
       - figures at the corner with those codes, as the rf bench measures them.

Figures of a point (build/li_study/CORNER.csv, one row a point, and a printed table):
  nf_db              NF at 5.5 GHz, 290 K source (noiseless port resistors, by formula)
  s21_db             S21 at 5.5 GHz
  s11_db             worst S11 from 5.25 to 5.75 GHz (trimmed codes; the rf bench adds tb 8, tf 4)
  zd1_li_max_ohm     worst |v(d1) / Li's current| from 5.15 to 5.85 GHz: the rf bench's Z_d1, the
                     impedance of Li's branch into s2, without d1's own capacitance
  zd1_node_max_ohm   worst |v(d1)| per ampere of a test current into d1 (ports at 50 ohm, quiet),
                     5.15 to 5.85 GHz: the whole node, d1's capacitances, gds1 and Cgd1's loop in
  re_zin_min_ohm     least Re(v(rfg) / current into the core at rfg), 0.1 to 20 GHz
  k_min, delta_max   Rollett K and |delta| from 0.1 to 20 GHz
  peak_offset_mhz    |S21 peak - 5.5 GHz| at the corner
Re(Zin), K and delta are at the trimmed codes only; the rf bench adds four extreme code pairs.
At most two ngspice runs at once, each in its own folder, one thread each.
"""
import concurrent.futures
import csv
import hashlib
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import numpy as np  # noqa: E402

from fixture import deck as fixture_deck  # noqa: E402
from fixture import (F0, ICORE_TARGET, ROOT, BenchError, board, gate_resistance, ind_q10_r, op_values, record, run,  # noqa: E402
                     s21_of, spice_number)
from wisla import noise, peak, rawfile, sparams, trim  # noqa: E402

CORNERS = ("typical", "slow_hot")
OUT = ROOT / "build" / "li_study"
PLOT = ROOT / "doc" / "li_study.png"
WORKERS = 2                                   # ngspice runs at once, one thread each

WIDE = "ac lin 401 0.1e9 20.1e9"             # 50 MHz steps, as the rf bench: band edges are points
BAND = "ac lin 201 4.5e9 6.5e9"              # the production trim's sweep
MATCH = "ac lin 21 5.25e9 5.75e9"            # the S11 band, 25 MHz steps
LG_SIM = 1e-9                                # Lg in place while Ls is searched
ZD1 = "ac lin 15 5.15e9 5.85e9"              # the |Z_d1| band, 50 MHz steps
CAP = "ac lin 15 5.15e9 5.85e9"
NOISE = "noise v(rfout) vs1 lin 3 5.45e9 5.55e9"

LI_SHORT = 1e-12                             # Li's short: 1 pH
LI_FRACTIONS = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.0, 1.2)   # of Li_res, past the resonant value
LS_GRID = (0.05e-9, 5.0e-9, 13)              # coarse match grid of Ls, log spaced: first, last, count
LG_RANGE = (0.1e-9, 20e-9)                   # Lg, solved for each simulated Ls (best_lg)
REFINE_LEVELS = 6                            # 4 points a level between the best Ls's neighbours
MATCH_BUDGET = 60                            # simulations a point, never seconds: 13 + 6 x 4 + 1
STUDY_PARAMS = {"XLg": "study_lg", "XLs": "study_ls"}


# ---- pure parts (tests/test_li_study.py) ----

def li_for_resonance(c, f0=F0):
    """The inductance that resonates capacitance c at f0: L = 1 / ((2 pi f0)^2 C)."""
    if not (math.isfinite(c) and c > 0 and math.isfinite(f0) and f0 > 0):
        raise BenchError(f"no resonant inductance for C = {c!r} F at {f0!r} Hz (both must be positive)")
    return 1.0 / ((2 * math.pi * f0) ** 2 * c)


def node_admittance(f, i_test, v_node, v_far, z_branch):
    """The admittance of a node without one branch: (test current - the branch's current) / v_node.

    The branch (Li) runs from the node to v_far with impedance z_branch; the rest of the node
    takes what the test current leaves. Returns complex Y at each frequency.
    """
    v_node, v_far, z_branch = (np.asarray(x, dtype=complex) for x in (v_node, v_far, z_branch))
    if not (np.isfinite(v_node).all() and np.isfinite(v_far).all() and np.isfinite(z_branch).all()):
        raise BenchError("node admittance: a NaN or infinite voltage or impedance")
    if (np.abs(v_node) == 0).any():
        raise BenchError("node admittance: the node's voltage is zero (no test current reached it)")
    return (i_test - (v_node - v_far) / z_branch) / v_node


def node_capacitance(f, y, f0=F0):
    """C = Im(Y)/(2 pi f) at f0; an inductive or absent node (C <= 0) fails."""
    c = sparams.value_at(f, np.imag(y) / (2 * np.pi * np.asarray(f, dtype=float)), f0)
    if not c > 0:
        raise BenchError(f"the node is not capacitive at {f0:.6g} Hz (C = {c:.4g} F)")
    return c


def li_points(li_res, extra):
    """The study's Li values: the short, fractions of li_res and the extra values (the cells' Li,
    the in-circuit resonant value); a fraction within 10 % of an extra value gives way to it."""
    points = [LI_SHORT, *extra]
    for fraction in LI_FRACTIONS:
        li = fraction * li_res
        if all(abs(li / x - 1) > 0.1 for x in extra):
            points.append(li)
    return sorted(points)


def study_copy(text, li, params=STUDY_PARAMS, extra=()):
    """cells/wisla.spice with Li's value set and Lg, Ls as parameters, and two quiet test current
    sources (d1, s2) and any extra lines before .ends. Each element must be there once with l=."""
    out = text
    for name, value in [("XLi", f"{li:.6g}"), *[(k, "{" + v + "}") for k, v in params.items()]]:
        out, n = re.subn(rf"(?im)^({re.escape(name)}\s[^\n]*?\bl\s*=\s*)\S+", lambda m: m[1] + value, out)
        if n != 1:
            raise BenchError(f"cells/wisla.spice holds element {name} with l= {n} times, not once")
    probes = ["* Study probes: quiet test currents into d1 and s2 (ac magnitudes azd1, azs2; no dc).",
              "Iprobe_d1 vss d1 dc 0 ac {azd1}", "Iprobe_s2 vss s2 dc 0 ac {azs2}", *extra]
    out, n = re.subn(r"(?im)^\.ends\s+wisla\s*$", "\n".join(probes) + "\n.ends wisla", out)
    if n != 1:
        raise BenchError(f"cells/wisla.spice ends subcircuit wisla {n} times, not once")
    return out


def log_grid(first, last, count):
    """count values from first to last, evenly spaced in log."""
    return list(np.geomspace(first, last, count))


def z_ind_q10(f, l):
    """An ind_q10's impedance: j w L in series with its fixed R (Q of 10 at 5.5 GHz)."""
    return 2j * np.pi * np.asarray(f, dtype=float) * l + ind_q10_r(l)


def core_impedance(f, v_rfin, lg_sim):
    """The impedance after Lg (at rgm1) from a forward run's v(rfin) with Lg = lg_sim in place:
    Z_in = 50 v / (1 - v) for an EMF of 1 V behind 50 ohm, less Lg's own impedance."""
    v = np.asarray(v_rfin, dtype=complex)
    if not np.isfinite(v).all() or (np.abs(1 - v) == 0).any():
        raise BenchError("input impedance: v(rfin) is not finite or equals the source's EMF")
    return 50 * v / (1 - v) - z_ind_q10(f, lg_sim)


def best_lg(f, z_core, f_lo=5.25e9, f_hi=5.75e9, grid=None):
    """The Lg (an ind_q10 in series before z_core) with the least worst S11 from f_lo to f_hi, and
    that worst in dB, over a log grid of Lg (0.1 to 20 nH, 0.13 % steps). Returns (lg, worst, at_edge)."""
    grid = np.geomspace(LG_RANGE[0], LG_RANGE[1], 4001) if grid is None else np.asarray(grid, dtype=float)
    f = np.asarray(f, dtype=float)
    inside = (f >= f_lo) & (f <= f_hi)
    if inside.sum() < 2 or not np.isfinite(z_core).all():
        raise BenchError(f"match: fewer than 2 finite points from {f_lo:.4g} to {f_hi:.4g} Hz")
    fb, zb = f[inside], np.asarray(z_core, dtype=complex)[inside]
    z_in = zb[None, :] + 2j * np.pi * fb[None, :] * grid[:, None] + ind_q10_r(grid)[:, None]
    worst = 20 * np.log10(np.abs((z_in - 50) / (z_in + 50)).max(axis=1))
    i = int(np.argmin(worst))
    return float(grid[i]), float(worst[i]), i in (0, len(grid) - 1)


def search_match(evaluate, ls_grid=LS_GRID, levels=REFINE_LEVELS, budget=MATCH_BUDGET):
    """(lg, ls) with the least worst S11 from 5.25 to 5.75 GHz.

    Lg is a series element at the input and carries no DC, so one simulation at a given Ls gives the
    impedance after Lg, and best_lg finds the best Lg for it exactly. Ls is searched: a coarse log
    grid, then `levels` refinements, each 4 points spaced evenly (in log) between the best point's
    two neighbours. evaluate(list of ls) -> list of (f, z_core), one batch a simulator session.
    Returns (lg, ls, worst S11 in dB, simulations, at_edge); at_edge when Ls is the grid's first or
    last value or Lg the end of its range. A batch that would pass budget raises before it runs.
    """
    seen = {}                                            # ls -> (lg, worst, lg_at_edge)

    def batch(points):
        new = [p for p in dict.fromkeys(points) if p not in seen]
        if len(seen) + len(new) > budget:
            raise BenchError(f"match search: {len(seen) + len(new)} simulations would pass the budget of {budget}")
        if not new:
            return
        answers = list(evaluate(new))
        if len(answers) != len(new):
            raise BenchError(f"match search: {len(new)} points simulated, {len(answers)} answers returned")
        for ls, (f, z) in zip(new, answers):
            lg, worst, edge = best_lg(f, z)
            if not math.isfinite(worst):
                raise BenchError(f"match search: worst S11 at Ls {ls:.4g} is {worst!r}")
            seen[ls] = (lg, worst, edge)

    def best():
        return min(seen, key=lambda ls: (seen[ls][1], ls))

    grid = [float(x) for x in log_grid(*ls_grid)]
    batch(grid)
    for _ in range(levels):
        order = sorted(seen)
        i = order.index(best())
        lo, hi = order[max(i - 1, 0)], order[min(i + 1, len(order) - 1)]
        batch([float(x) for x in np.geomspace(lo, hi, 6)[1:-1]])
    ls = best()
    lg, worst, lg_edge = seen[ls]
    return lg, ls, worst, len(seen), lg_edge or ls in (grid[0], grid[-1])


def s11_band_worst(f, v_rfin, f_lo=5.25e9, f_hi=5.75e9):
    """Worst S11 in dB over a band from a forward run (EMF 1 V behind 50 ohm): S11 = 2 v(rfin) - 1."""
    with np.errstate(divide="ignore"):          # S11 = 0 gives -inf, which band_worst refuses
        s11 = 20 * np.log10(np.abs(2 * np.asarray(v_rfin, dtype=complex) - 1))
    return sparams.band_worst(f, s11, f_lo, f_hi, "max")


# ---- decks and runs ----

class Setup:
    """One corner's files: its header, its trim header, the cells' snapshot, its folder."""

    def __init__(self, name, snapshot):
        self.name = name
        self.header_path = ROOT / "build" / "hdr" / f"{name}.spice"
        if not self.header_path.exists():
            raise BenchError(f"no corner header {self.header_path}")
        self.dir = OUT / name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.trim_header_path = self.dir / "trim_header.spice"
        self.trim_header_path.write_text(trim.trim_header(self.header_path.read_text()))
        self.snapshot = snapshot
        self.tb = self.tf_nominal = None


def deck(title, header_path, snapshot, copy_path, lg, ls, tb, tf, control):
    """A deck: the corner header, the cells' snapshot, the study's copy of wisla, the board."""
    rg = gate_resistance(snapshot / "core.spice", pathlib.Path(copy_path).read_text())
    board_text = "\n".join([f".param study_lg={lg:.6g} study_ls={ls:.6g} azd1=0 azs2=0", board(tb=tb, tf=tf, rg=rg)])
    return fixture_deck(title, header_path, board_text, control, netlist=snapshot / "core.spice",
                        top=[copy_path, snapshot / "ind_q10.spice"])


def take_snapshot():
    """Copy wisla_core and the cells files it instantiates (recursively), wisla.spice and ind_q10.spice
    into build/li_study/cells/; core.spice includes the core's files. Returns (folder, md5 lines)."""
    folder = OUT / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    order, todo = [], ["wisla_core"]
    while todo:
        name = todo.pop(0)
        if name in order:
            continue
        order.append(name)
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        for line in re.findall(r"(?im)^x\S*\s[^\n]*$", text):
            words = [w for w in line.split() if "=" not in w]
            if (ROOT / "cells" / f"{words[-1]}.spice").exists() and words[-1] not in order:
                todo.append(words[-1])
    files = [*order, "wisla", "ind_q10"]
    sums = []
    for name in files:
        data = (ROOT / "cells" / f"{name}.spice").read_bytes()
        (folder / f"{name}.spice").write_bytes(data)
        sums.append(f"{hashlib.md5(data).hexdigest()}  cells/{name}.spice")
    (folder / "core.spice").write_text("".join(f'.include "{folder / (n + ".spice")}"\n' for n in reversed(order)))
    (OUT / "cells.md5").write_text("\n".join(sums) + "\n")
    return folder, sums


def nominal_values(snapshot):
    """Lg, Ls, Li as the snapshot of cells/wisla.spice has them."""
    text = (snapshot / "wisla.spice").read_text()
    values = {}
    for name in ("XLg", "XLs", "XLi"):
        found = re.findall(rf"(?im)^{name}\s[^\n]*?\bl\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise BenchError(f"cells/wisla.spice holds {name} with l= {len(found)} times")
        values[name] = spice_number(found[0])
    return values["XLg"], values["XLs"], values["XLi"]


def write_copy(folder, snapshot, li, name="wisla_study.spice", extra=()):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(study_copy((snapshot / "wisla.spice").read_text(), li, extra=extra))
    return path


def trim_bias(setup, copy, lg, ls, tf):
    """The production bias trim (the rf bench's rule): Icore for tb 0..15 at the trim condition,
    the code nearest ICORE_TARGET (wisla.trim.bias_code)."""
    control = "\n".join(["foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15", "  alterparam tb = $code",
                         "  reset", "  op", "  let icore = -i(vdd_rf)", "  " + record("trim_icore", "$code", "icore"),
                         "end"])
    text = deck("bias trim at the production condition", setup.trim_header_path, setup.snapshot, copy, lg, ls,
                8, tf, control)
    currents = op_values(run(text, copy.parent, "trim_bias"), "trim_icore")
    return trim.bias_code(currents, ICORE_TARGET), currents


def trim_frequency(setup, copy, lg, ls, tb):
    """The production frequency trim: S21 from 4.5 to 6.5 GHz for tf 0..7 at the trim condition,
    the code whose peak (wisla.peak.s21_peak) is nearest 5.5 GHz (wisla.trim.freq_code)."""
    lines = []
    for code in range(8):
        lines += [f"alterparam tf = {code}", "reset", BAND, f"write trim_tf{code}.raw v(rfout)"]
    run(deck("frequency trim at the production condition", setup.trim_header_path, setup.snapshot, copy, lg, ls,
             tb, 4, "\n".join(lines)), copy.parent, "trim_frequency")
    peaks = {}
    for code in range(8):
        f, s21 = s21_of(copy.parent / f"trim_tf{code}.raw")
        peaks[code] = peak.s21_peak(f, 20 * np.log10(np.abs(s21)))
    return trim.freq_code(peaks, F0), peaks


def cascode_admittance(setup, copy, lg, ls, li, name):
    """The s2 node's admittance without Li's branch, 5.15 to 5.85 GHz, at the corner, nominal design
    and codes: a test current of 1 A (ac) into s2, the input quiet. Returns (f, Y)."""
    control = "\n".join(["alterparam a1 = 0", "alterparam azs2 = 1", "reset", CAP,
                         f"write {name}.raw v(xdut.s2) v(xdut.d1)"])
    run(deck("cascode node admittance", setup.header_path, setup.snapshot, copy, lg, ls, setup.tb,
             setup.tf_nominal, control), copy.parent, name)
    plots = rawfile.read_raw(copy.parent / f"{name}.raw")
    f = rawfile.vector(plots, "frequency").real
    z_li = 2j * np.pi * f * li + ind_q10_r(li)
    return f, node_admittance(f, 1.0, rawfile.vector(plots, "v(xdut.s2)"), rawfile.vector(plots, "v(xdut.d1)"), z_li)


def prepare(setup):
    """Nominal design at the corner: the held bias code, the nominal bank code, the s2 node.

    The s2 node is measured twice: in circuit (M2's drain on its tank), where Im(Y) takes a share
    through gds2 from the tank's reactance and so swings across the band; and with M2's drain held
    at AC ground (10 nF from dl to vdd_rf in a second copy, open at DC), the node's own capacitance
    (M2's source side and the wire load), which sets Li_res.
    """
    lg, ls, li = nominal_values(setup.snapshot)
    folder = setup.dir / "nominal"
    copy = write_copy(folder, setup.snapshot, li)
    grounded = write_copy(folder, setup.snapshot, li, "wisla_dl_grounded.spice",
                          extra=["Cprobe_dl dl vdd_rf 10n"])
    setup.tb, _ = trim_bias(setup, copy, lg, ls, 4)
    setup.tf_nominal, _ = trim_frequency(setup, copy, lg, ls, setup.tb)
    f, y = cascode_admittance(setup, copy, lg, ls, li, "cap_in_circuit")
    c_band = np.imag(y) / (2 * np.pi * f)
    setup.c_circuit = float(sparams.value_at(f, c_band, F0))
    setup.c_circuit_range = (float(c_band.min()), float(c_band.max()))
    setup.g_s2 = float(sparams.value_at(f, y.real, F0))
    f, y = cascode_admittance(setup, grounded, lg, ls, li, "cap_dl_grounded")
    setup.c_s2 = node_capacitance(f, y)
    return setup


def study_point(setup, k, li):
    """One Li: match, trim, figures."""
    folder = setup.dir / f"li{k:02d}"
    copy = write_copy(folder, setup.snapshot, li)
    sessions = [0]

    def simulate(lss, name):
        """Forward runs at the corner and the nominal codes, Lg at LG_SIM, one a value of Ls."""
        lines = []
        for i, ls in enumerate(lss):
            lines += [f"alterparam study_ls = {ls:.6g}", "reset", MATCH, f"write {name}_{i}.raw v(rfin)"]
        run(deck("input match search", setup.header_path, setup.snapshot, copy, LG_SIM, 1e-9, setup.tb,
                 setup.tf_nominal, "\n".join(lines)), folder, name)
        out = []
        for i in range(len(lss)):
            plots = rawfile.read_raw(folder / f"{name}_{i}.raw")
            f = rawfile.vector(plots, "frequency").real
            out.append((f, core_impedance(f, rawfile.vector(plots, "v(rfin)"), LG_SIM)))
        return out

    def evaluate(lss):
        sessions[0] += 1
        return simulate(lss, f"match{sessions[0]}")

    lg, ls, s11_match, sims, at_edge = search_match(evaluate, budget=MATCH_BUDGET - 1)
    # the prediction checked by a simulation with Lg in place (counted in the budget)
    lines = [f"alterparam study_lg = {lg:.6g}", f"alterparam study_ls = {ls:.6g}", "reset", MATCH,
             "write check.raw v(rfin)"]
    run(deck("input match check", setup.header_path, setup.snapshot, copy, lg, ls, setup.tb, setup.tf_nominal,
             "\n".join(lines)), folder, "match_check")
    plots = rawfile.read_raw(folder / "check.raw")
    check = s11_band_worst(rawfile.vector(plots, "frequency").real, rawfile.vector(plots, "v(rfin)"))
    if abs(check - s11_match) > 0.05:
        raise BenchError(f"match: S11 predicted {s11_match:.3f} dB with Lg {lg:.4g} in series, simulated "
                         f"{check:.3f} dB (does rfin hold more than Lg?)")
    sims += 1
    tf, _ = trim_frequency(setup, copy, lg, ls, setup.tb)
    figures = measure(setup, copy, lg, ls, li, tf)
    return {"corner": setup.name, "li_nh": li * 1e9, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9, "tb": setup.tb, "tf": tf,
            **figures, "match_sims": sims, "match_at_grid_edge": "yes" if at_edge else "no"}


def measure(setup, copy, lg, ls, li, tf):
    """The rf bench's figures at the corner and the point's codes."""
    folder = copy.parent
    control = ["alterparam a1 = 1", "alterparam a2 = 0", "reset", WIDE,
               "write fwd.raw v(rfin) v(rfout) v(xdut.d1) v(xdut.s2) v(xdut.rgm1) v(xdut.rfg)",
               BAND, "write band.raw v(rfout)", NOISE, "setplot previous", "write noise.raw inoise_spectrum",
               "alterparam a1 = 0", "alterparam a2 = 1", "reset", WIDE, "write rev.raw v(rfin) v(rfout)",
               "alterparam a2 = 0", "alterparam azd1 = 1", "reset", ZD1, "write zd1.raw v(xdut.d1)"]
    run(deck("figures at the corner", setup.header_path, setup.snapshot, copy, lg, ls, setup.tb, tf,
             "\n".join(control)), folder, "figures")
    v = rawfile.vector
    fwd, rev = rawfile.read_raw(folder / "fwd.raw"), rawfile.read_raw(folder / "rev.raw")
    f = v(fwd, "frequency").real
    s = sparams.from_two_runs(f, v(fwd, "v(rfin)"), v(fwd, "v(rfout)"), v(rev, "v(rfin)"), v(rev, "v(rfout)"))
    sparams.check_direction(f, s, F0)
    k, delta = sparams.rollett(s)
    rg = gate_resistance(setup.snapshot / "core.spice", copy.read_text())
    i_core = (v(fwd, "v(xdut.rgm1)") - v(fwd, "v(xdut.rfg)")) / rg
    z_li = 2j * np.pi * f * li + ind_q10_r(li)
    i_li = (v(fwd, "v(xdut.d1)") - v(fwd, "v(xdut.s2)")) / z_li
    zd1_li = np.abs(v(fwd, "v(xdut.d1)") / i_li)
    zp = rawfile.read_raw(folder / "zd1.raw")
    zd1_node = np.abs(v(zp, "v(xdut.d1)"))             # per ampere of the test current
    fb, s21b = s21_of(folder / "band.raw")
    nz = rawfile.read_raw(folder / "noise.raw")
    fn = v(nz, "frequency").real
    nf = noise.nf_db(fn, v(nz, "inoise_spectrum", plot_name="Noise Spectral Density Curves").real)
    return {
        "nf_db": sparams.value_at(fn, nf, F0),
        "s21_db": sparams.value_at(f, 20 * np.log10(np.abs(s[:, 1, 0])), F0),
        "s11_db": sparams.band_worst(f, 20 * np.log10(np.abs(s[:, 0, 0])), 5.25e9, 5.75e9, "max"),
        "zd1_li_max_ohm": sparams.band_worst(f, zd1_li, 5.15e9, 5.85e9, "max"),
        "zd1_node_max_ohm": sparams.band_worst(v(zp, "frequency").real, zd1_node, 5.15e9, 5.85e9, "max"),
        "re_zin_min_ohm": sparams.worst((v(fwd, "v(xdut.rfg)") / i_core).real, "min"),
        "k_min": sparams.worst(k, "min"),
        "delta_max": sparams.worst(delta, "max"),
        "peak_offset_mhz": abs(peak.s21_peak(fb, 20 * np.log10(np.abs(s21b))) - F0) / 1e6,
    }


# ---- outputs ----

COLUMNS = ["corner", "li_nh", "lg_nh", "ls_nh", "tb", "tf", "nf_db", "s21_db", "s11_db", "zd1_li_max_ohm",
           "zd1_node_max_ohm", "re_zin_min_ohm", "k_min", "delta_max", "peak_offset_mhz", "match_sims",
           "match_at_grid_edge"]
LIMITS = {"nf_db": ("max", 3.8), "s21_db": ("min", 11), "s11_db": ("max", -8), "zd1_li_max_ohm": ("max", 80),
          "re_zin_min_ohm": ("min", 0), "k_min": ("min", 1)}


def meets(row):
    """The architecture's budget rows that a point misses (the study's own figures, not signoff's)."""
    missed = []
    for key, (kind, limit) in LIMITS.items():
        if (kind == "max" and not row[key] <= limit) or (kind == "min" and not row[key] >= limit):
            missed.append(key)
    return missed


def write_csv(name, rows):
    path = OUT / f"{name}.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.5g}" if isinstance(row[key], float) else row[key]) for key in COLUMNS})
    return path


def print_table(name, rows):
    print(f"\n{name}: Z_li = v(d1)/Li's current (rf bench), Z_node = test current into d1 (d1's capacitance in)")
    head = ("Li nH", "Lg nH", "Ls nH", "tf", "NF dB", "S21 dB", "S11 dB", "|Z_li|", "|Z_node|", "ReZin",
            "K", "|D|", "pk MHz", "misses")
    print(" ".join(f"{h:>8}" for h in head))
    for r in rows:
        cells = [f"{r['li_nh']:8.3f}", f"{r['lg_nh']:8.3f}", f"{r['ls_nh']:8.3f}", f"{r['tf']:8d}",
                 f"{r['nf_db']:8.2f}", f"{r['s21_db']:8.2f}", f"{r['s11_db']:8.2f}", f"{r['zd1_li_max_ohm']:8.1f}",
                 f"{r['zd1_node_max_ohm']:8.1f}", f"{r['re_zin_min_ohm']:8.2f}", f"{r['k_min']:8.3g}",
                 f"{r['delta_max']:8.3f}", f"{r['peak_offset_mhz']:8.0f}",
                 " " + (",".join(meets(r)) or "-")
                 + (" (match at grid edge)" if r["match_at_grid_edge"] == "yes" else "")]
        print(" ".join(cells))


def plot(results, li_res, li_circuit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    panels = [("nf_db", "NF at 5.5 GHz (dB)"), ("s21_db", "S21 at 5.5 GHz (dB)"),
              ("s11_db", "worst S11 5.25-5.75 GHz (dB)"), ("zd1_li_max_ohm", "worst |Z_d1| 5.15-5.85 GHz (ohm)"),
              ("re_zin_min_ohm", "least Re(Zin) at rfg 0.1-20 GHz (ohm)"), ("k_min", "least Rollett K 0.1-20 GHz")]
    fig, axes = plt.subplots(2, 3, figsize=(10, 5.6), dpi=80)
    for ax, (key, title) in zip(axes.flat, panels):
        for name, rows, style, color in zip(results, results.values(), ("o-", "s--"), ("C0", "C1")):
            ax.plot([r["li_nh"] for r in rows], [r[key] for r in rows], style, color=color, ms=3, label=name)
            if key == "zd1_li_max_ohm":
                ax.plot([r["li_nh"] for r in rows], [r["zd1_node_max_ohm"] for r in rows], style, color=color,
                        ms=2, lw=0.8, alpha=0.45, label=f"{name}, whole node")
        if key in LIMITS:
            ax.axhline(LIMITS[key][1], color="r", lw=0.8)
        ax.axvline(li_res * 1e9, color="grey", lw=0.8, ls=":")
        for li in li_circuit:
            ax.axvline(li * 1e9, color="grey", lw=0.8, ls="-.")
        if key == "k_min":
            ax.set_yscale("log")
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("Li (nH)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes.flat[0].legend(fontsize=7)
    axes.flat[3].legend(fontsize=6)
    fig.suptitle(f"Wisla interstage Li, each point re-matched (Lg, Ls) and re-trimmed (tf). Red: budget.\n"
                 f"Grey: Li resonating the s2 node at 5.5 GHz (dotted: M2's drain grounded, {li_res * 1e9:.2f} nH; "
                 f"dash-dot: in circuit{', %.2f nH' % (li_circuit[0] * 1e9) if li_circuit else ''})", fontsize=8)
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT, dpi=80)
    plt.close(fig)


def main():
    start = time.monotonic()
    subprocess.run([sys.executable, str(BENCHES / "blocks" / "headers.py")], check=True, cwd=ROOT)
    hdr = ROOT / "build" / "hdr"
    if not (hdr / ".spiceinit").exists():
        raise BenchError(f"{hdr}/.spiceinit is missing: the kit's OSDI models would not load")
    os.environ["SPICE_USERINIT_DIR"] = str(hdr)
    if OUT.exists():
        shutil.rmtree(OUT)
    snapshot, sums = take_snapshot()
    print("cells (snapshot of this run):")
    print("\n".join("  " + line for line in sums))
    setups = [Setup(name, snapshot) for name in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        setups = list(pool.map(prepare, setups))
        lg0, ls0, li0 = nominal_values(snapshot)
        for s in setups:
            print(f"{s.name}: nominal Lg {lg0 * 1e9:.3g} nH, Ls {ls0 * 1e9:.3g} nH, Li {li0 * 1e9:.3g} nH; "
                  f"production codes tb {s.tb}, tf {s.tf_nominal}\n"
                  f"  s2 node without Li's branch, at 5.5 GHz: C {s.c_s2 * 1e15:.1f} fF with M2's drain at AC "
                  f"ground; in circuit C {s.c_circuit * 1e15:.1f} fF (from {s.c_circuit_range[0] * 1e15:.1f} to "
                  f"{s.c_circuit_range[1] * 1e15:.1f} fF over 5.15..5.85 GHz), G {s.g_s2 * 1e3:.1f} mS")
        li_res = li_for_resonance(setups[0].c_s2)
        extra = [li0]
        if setups[0].c_circuit > 0:
            extra.append(li_for_resonance(setups[0].c_circuit))
            in_circuit = f"{extra[-1] * 1e9:.3f} nH (in circuit)"
        else:
            in_circuit = "none in circuit (the node is not capacitive there)"
        print(f"Li = 1/(w0^2 C) at 5.5 GHz, typical: {li_res * 1e9:.3f} nH (drain grounded; the sweep's "
              f"scale), {in_circuit}")
        points = li_points(li_res, extra)
        jobs = {(s.name, k): pool.submit(study_point, s, k, li) for s in setups for k, li in enumerate(points)}
        results, failures = {s.name: [] for s in setups}, []
        for (name, k), job in jobs.items():
            try:
                results[name].append(job.result())
            except Exception as error:  # a point that cannot give its figures is reported, then fails the run
                failures.append(f"{name} Li {points[k] * 1e9:.3g} nH: {type(error).__name__}: {error}")
    OUT.mkdir(parents=True, exist_ok=True)
    for name, rows in results.items():
        write_csv(name, rows)
        print_table(name, rows)
    if all(results.values()):
        plot(results, li_res, extra[1:])
    print(f"\nwrote {', '.join(str((OUT / n).relative_to(ROOT)) + '.csv' for n in results)}"
          f"{', ' + str(PLOT.relative_to(ROOT)) if all(results.values()) else ''}; "
          f"study took {time.monotonic() - start:.0f} s")
    if failures:
        raise BenchError("points without figures:\n  " + "\n  ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"li study failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
