"""li_study bench: NF, S21, S11, |Z_d1|, Re(Zin) and K for four values of the interstage inductor Li.

Run through signoff (benches/li_study/li_study.toml, `make li-study`) on the core extracted with
resistance at the corner's wire scale; outside CI. Cases, each on a copy of cells/wisla.spice with
Li set and Lg, Ls as parameters:
  short    Li = 1 pH
  li1n     Li = 1 nH
  res_s2   Li = 1/(w0^2 C_s2): resonates the cascode node (the specification's technique)
  res_d1   Li = 1/(w0^2 C_d1): resonates M1's drain node instead (kept for the record of why not)
C_s2 and C_d1 are Im(Y)/w at 5.5 GHz of the node less Li's branch: a test current into the node,
less Li's current, over the node's voltage, with M2's drain at AC ground (10 nF from dl to vdd_rf),
on the cells' own Lg, Ls, Li at their production codes; the rest of the circuit in place, so d1's
holds Cgd1's loop through the input as well as M1's drain and wiring capacitance. Each case, at the corner:
  1. match (wisla.match): the network's Z at (rfg, s1) from test currents into both, the core's Y
     from it, the Lg and Ls (Ls up to 4 nH, LS_SEARCH) with the least worst S11 from 5.25 to
     5.75 GHz; repeated with that Lg and Ls in place (Ls's DC drop moves the bias) until the pair in place reads within 0.1 dB of
     the best that its own run predicts (the minimax is flat there), at most 6 runs;
  2. trim as production does (27 C, 1.2 V): bias code nearest 3 mA at tf 4, then the bank code whose
     S21 peak lies nearest 5.5 GHz; the match is redone at the new codes until they hold (3 rounds).
     The table gives the core current at the trim condition at the chosen code: a Ls of several nH
     drops tens of mV of M1's bias (its Q-10 resistance), past what the DAC's top code restores;
  3. figures at the corner's temperature and supply, at the trimmed codes (as the rf bench measures
     them, there at five code pairs): NF at 5.5 GHz (290 K source), S21 at 5.5 GHz, worst S11 from
     5.25 to 5.75 GHz, worst |Z_d1| = |v(d1) / Li's current| from 5.15 to 5.85 GHz (the rf
     bench's, Li's branch alone) and the whole node's worst |v(d1)| per ampere of a test current
     into d1 (d1's own capacitance and Cgd1's loop in), least Re(v(rfg) / current into rfg) and
     least Rollett K from 0.1 to 20 GHz. The match's predicted
     worst S11 must agree with the figures' run within 0.2 dB, or the bench fails.
Prints CASE_FIGURE = value, writes li_study_CORNER.md and .csv in the run folder. At most two
ngspice runs at once (two cases side by side), each single-threaded.
`python3 benches/li_study.py --plot PNG CSV...` draws NF and S21 against Li from the CSV files.
"""
import csv
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from fixture import (DEFAULT_TF, F0, ICORE_TARGET, ROOT, BenchError, board, deck, gate_resistance, icore_at, ind_q10_z,
                     main, op_values, run, s21_of, setting, top_value)
from wisla import MeasureError, match, noise, peak, rawfile, sparams, trim
from wisla import node as wisla_node

WIDE = "ac lin 401 0.1e9 20.1e9"              # 50 MHz steps, as the rf bench
BAND = "ac lin 201 4.5e9 6.5e9"               # the production trim's sweep
MATCH = "ac lin 21 5.25e9 5.75e9"             # the S11 band, 25 MHz steps (its 50 MHz points are WIDE's)
NODE = "ac lin 3 5.45e9 5.55e9"
ZD1 = "ac lin 15 5.15e9 5.85e9"               # the |Z_d1| band, 50 MHz steps
NOISE = "noise v(rfout) vs1 lin 3 5.45e9 5.55e9"
CASES = (("short", 1e-12), ("li1n", 1e-9), ("res_s2", "s2"), ("res_d1", "d1"))
MATCH_RUNS, ROUNDS, NEAR_DB, PREDICT_DB = 6, 3, 0.1, 0.2
# Ls searched up to 4 nH, not match.LS_RANGE's 10 nH: on the core extracted with resistance the
# short and 1 nH cases' Y, measured at Ls near 0.4 to 0.8 nH, predicts a second minimum at Ls 6 to 7
# nH and Lg near 6 nH, which the runs in place never confirm (Ls's Q-10 resistance, about 22 ohm
# there, drops some 65 mV of M1's bias), so the match swung between the two until it gave up (make
# li-study at 9e0256e, typical). Every case's own match lies under 2.5 nH.
LS_SEARCH = (match.LS_RANGE[0], 4e-9)
WORKERS = 2
PROBES = ("rfg", "s1", "d1", "s2")


def li_for_resonance(c, f0=F0):
    """L = 1 / ((2 pi f0)^2 C) (wisla.node); C must be positive."""
    try:
        return wisla_node.resonant_inductance(c, f0)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def node_capacitance(f, i_test, v_node, v_far, z_branch, f0=F0):
    """C at f0 of a node without one branch (to v_far through z_branch), as the rf bench measures s2
    (wisla.node.capacitance); a node that is not capacitive, dead or garbled fails."""
    try:
        return wisla_node.capacitance(f, i_test, v_node, v_far, z_branch, f0)
    except MeasureError as error:
        raise BenchError(f"node admittance: {error}") from None


def study_copy(text, li, extra=()):
    """cells/wisla.spice with Li set, Lg and Ls as parameters study_lg and study_ls, quiet test
    current sources into rfg, s1, d1 and s2, and `extra` lines, before .ends."""
    for name, value in (("XLi", f"{li:.6g}"), ("XLg", "{study_lg}"), ("XLs", "{study_ls}")):
        text, n = re.subn(rf"(?im)^({name}\s[^\n]*?\bl\s*=\s*)\S+", lambda m: m[1] + value, text)
        if n != 1:
            raise BenchError(f"cells/wisla.spice holds {name} with l= {n} times, not once")
    probes = [f"Iprobe_{node} vss {node} dc 0 ac 0" for node in PROBES]
    text, n = re.subn(r"(?im)^\.ends\s+wisla\s*$", "\n".join([*probes, *extra, ".ends wisla"]), text)
    if n != 1:
        raise BenchError(f"cells/wisla.spice ends subcircuit wisla {n} times, not once")
    return text


def probe(node=None):
    """Control lines: the source's EMF off and the test current into `node` alone (None: none)."""
    return ["alter @vs1[acmag] = 0", *[f"alter @i.xdut.iprobe_{p}[acmag] = {int(p == node)}" for p in PROBES]]


class Case:
    """One Li on one corner: its copy of the top level, folder and deck maker."""

    def __init__(self, corner, name, li, extra=()):
        self.corner, self.name, self.li = corner, name, li
        self.dir = corner.dir / name
        self.dir.mkdir(parents=True, exist_ok=True)
        self.top = self.dir / "wisla_study.spice"
        self.top.write_text(study_copy((ROOT / "cells" / "wisla.spice").read_text(), li, extra))
        self.rg = gate_resistance(corner.netlist, self.top.read_text())

    def run(self, name, lg, ls, lines, header=None, tb=8, tf=DEFAULT_TF, solver="klu"):
        text = deck(f"li study {self.name}: {name}", header or self.corner.header_path,
                    f".param study_lg={lg:.6g} study_ls={ls:.6g}\n" + board(tb=tb, tf=tf, rg=self.rg),
                    "\n".join(lines), top=[self.top, ROOT / "cells" / "ind_q10.spice"], solver=solver)
        return run(text, self.dir, name)

    def trim(self, lg, ls):
        """The production trim (fixture.trim_codes's rule, one session at a time) on this copy."""
        header = self.corner.trim_path
        lines = [x for code in range(16) for x in icore_at(trim.TRIM_VDD, code, DEFAULT_TF, "trim_icore", code)]
        currents = op_values(self.run("trim_bias", lg, ls, lines, header), "trim_icore")
        tb = trim.bias_code(currents, ICORE_TARGET)
        self.icore = currents[tb]
        lines = [x for code in range(8) for x in
                 [*setting(trim.TRIM_VDD, tb, code), BAND, f"write trim_tf{code}.raw v(rfout)"]]
        self.run("trim_frequency", lg, ls, lines, header, tb=tb)
        peaks = {}
        for code in range(8):
            f, s21 = s21_of(self.dir / f"trim_tf{code}.raw")
            peaks[code] = peak.s21_peak(f, 20 * np.log10(np.abs(s21)))
        return tb, trim.freq_code(peaks, F0)

    def two_port(self, lg, ls, tb, tf, k):
        """The core's Y at (rfg, s1) over the S11 band, measured with lg and ls in place."""
        lines = [*setting(self.corner.vdd, tb, tf)]
        for j, node in enumerate(("rfg", "s1")):
            lines += [*probe(node), MATCH, f"write port{k}_{j}.raw v(xdut.rfg) v(xdut.s1)"]
        self.run(f"match{k}", lg, ls, lines, tb=tb, tf=tf)
        z = None
        for j in range(2):
            plots = rawfile.read_raw(self.dir / f"port{k}_{j}.raw")
            f = rawfile.vector(plots, "frequency").real
            z = np.zeros((len(f), 2, 2), complex) if z is None else z
            z[:, 0, j], z[:, 1, j] = rawfile.vector(plots, "v(xdut.rfg)"), rawfile.vector(plots, "v(xdut.s1)")
        return f, match.core_admittance(f, z, lg, ls, self.rg)

    def match(self, lg, ls, tb, tf, runs):
        """Lg and Ls re-matched until the simulated pair's worst S11 lies within NEAR_DB of the best
        that its run predicts (Ls's DC drop moves M1's bias, so each pair is simulated in place);
        returns (lg, ls, f, y of that run, at_edge, runs so far)."""
        for k in range(MATCH_RUNS):
            f, y = self.two_port(lg, ls, tb, tf, runs + k)
            here = match.worst_s11_db(match.input_impedance(f, y, lg, ls, self.rg)[match.in_band(f)])
            new_lg, new_ls, best, at_edge = match.best_match(f, y, self.rg, ls_range=LS_SEARCH)
            if here - best < NEAR_DB:
                return lg, ls, f, y, at_edge, runs + k + 1
            lg, ls = new_lg, new_ls
        raise BenchError(f"{self.name}: after {MATCH_RUNS} runs the simulated match is {here - best:.2f} dB "
                         f"from the best its run predicts")

    def figures(self, lg, ls, tb, tf):
        """The rf bench's figures at the corner and the codes; two sessions, one after the other."""
        v = rawfile.vector
        self.run("figures_ac", lg, ls, [*setting(self.corner.vdd, tb, tf), *probe(None), "alter @vs1[acmag] = 1", WIDE,
                                        "write fwd.raw v(rfin) v(rfout) v(xdut.d1) v(xdut.s2) v(xdut.rgm1) v(xdut.rfg)",
                                        "alter @vs1[acmag] = 0", "alter @vs2[acmag] = 1", WIDE,
                                        "write rev.raw v(rfin) v(rfout)", "alter @vs2[acmag] = 0", *probe("d1"),
                                        ZD1, "write node_d1.raw v(xdut.d1)"], tb=tb, tf=tf)
        self.run("figures_noise", lg, ls, [*setting(self.corner.vdd, tb, tf), NOISE, "setplot previous",
                                           "write noise.raw inoise_spectrum"], tb=tb, tf=tf, solver="sparse")
        fwd, rev = rawfile.read_raw(self.dir / "fwd.raw"), rawfile.read_raw(self.dir / "rev.raw")
        f = v(fwd, "frequency").real
        s = sparams.from_two_runs(f, v(fwd, "v(rfin)"), v(fwd, "v(rfout)"), v(rev, "v(rfin)"), v(rev, "v(rfout)"))
        sparams.check_direction(f, s, F0)
        k, _ = sparams.rollett(s)
        i_core = (v(fwd, "v(xdut.rgm1)") - v(fwd, "v(xdut.rfg)")) / self.rg
        i_li = (v(fwd, "v(xdut.d1)") - v(fwd, "v(xdut.s2)")) / ind_q10_z(f, self.li)
        nz = rawfile.read_raw(self.dir / "noise.raw")
        fn = v(nz, "frequency").real
        nf = noise.nf_db(fn, v(nz, "inoise_spectrum", plot_name="Noise Spectral Density Curves").real)
        s11 = 20 * np.log10(np.abs(s[:, 0, 0]))
        node = rawfile.read_raw(self.dir / "node_d1.raw")
        return {"nf_db": sparams.value_at(fn, nf, F0),
                "s21_db": sparams.value_at(f, 20 * np.log10(np.abs(s[:, 1, 0])), F0),
                "s11_db": sparams.band_worst(f, s11, *match.BAND, "max"),
                "zd1_max_ohm": sparams.band_worst(f, np.abs(v(fwd, "v(xdut.d1)") / i_li), 5.15e9, 5.85e9, "max"),
                "zd1_node_max_ohm": sparams.band_worst(v(node, "frequency").real, np.abs(v(node, "v(xdut.d1)")),
                                                       5.15e9, 5.85e9, "max"),
                "re_zin_min_ohm": sparams.worst((v(fwd, "v(xdut.rfg)") / i_core).real, "min"),
                "k_min": sparams.worst(k, "min")}, (f, s11)

    def study(self, lg, ls, codes):
        """Match, trim until the codes hold, figures; the match's prediction checked."""
        runs = 0
        for _ in range(ROUNDS):
            lg, ls, f_m, y, at_edge, runs = self.match(lg, ls, *codes, runs)
            new = self.trim(lg, ls)
            if new == codes:
                break
            codes = new
        else:
            raise BenchError(f"{self.name}: the trimmed codes still moved after {ROUNDS} rounds")
        figures, (f, s11) = self.figures(lg, ls, *codes)
        common = np.isin(np.round(f_m), np.round(f))
        if common.sum() < 2:
            raise BenchError(f"{self.name}: the match's and the figures' sweeps share {common.sum()} frequencies")
        predicted = match.worst_s11_db(match.input_impedance(f_m, y, lg, ls, self.rg)[common])
        measured = float(s11[np.isin(np.round(f), np.round(f_m))].max())
        if abs(predicted - measured) > PREDICT_DB:
            raise BenchError(f"{self.name}: the match predicted a worst S11 of {predicted:.2f} dB, the figures' run "
                             f"reads {measured:.2f} dB")
        return {"li_nh": self.li * 1e9, "lg_nh": lg * 1e9, "ls_nh": ls * 1e9, "tb": codes[0], "tf": codes[1],
                "icore_trim_ma": self.icore * 1e3,
                **figures, "match_runs": runs, "match_at_edge": int(at_edge)}


def node_caps(corner, lg, ls, li, codes):
    """C_s2 and C_d1 (F) at 5.5 GHz, each node less Li's branch, M2's drain at AC ground."""
    case = Case(corner, "nodes", li, extra=["Cprobe_dl dl vdd_rf 10n"])
    lines = [*setting(corner.vdd, *codes)]
    for node in ("s2", "d1"):
        lines += [*probe(node), NODE, f"write node_{node}.raw v(xdut.s2) v(xdut.d1)"]
    case.run("nodes", lg, ls, lines, tb=codes[0], tf=codes[1])
    caps = {}
    for node, far in (("s2", "d1"), ("d1", "s2")):
        plots = rawfile.read_raw(case.dir / f"node_{node}.raw")
        f = rawfile.vector(plots, "frequency").real
        caps[node] = node_capacitance(f, 1.0, rawfile.vector(plots, f"v(xdut.{node})"),
                                      rawfile.vector(plots, f"v(xdut.{far})"), ind_q10_z(f, li))
    return caps


COLUMNS = ("li_nh", "lg_nh", "ls_nh", "tb", "tf", "icore_trim_ma", "nf_db", "s21_db", "s11_db", "zd1_max_ohm", "zd1_node_max_ohm",
           "re_zin_min_ohm",
           "k_min", "match_runs", "match_at_edge")
HEAD = ("case", "Li nH", "Lg nH", "Ls nH", "tb", "tf", "Icore at trim mA", "NF dB", "S21 dB", "worst S11 dB", "worst \\|Z_d1\\| ohm",
        "worst \\|Z\\| at d1 ohm", "least Re(Zin) ohm", "least K", "match runs", "match at range edge")


def table(corner, rows, caps):
    lines = [f"Li study at {corner.name} (core extracted with resistance, wire scale x{corner.wire_scale:.3g}): "
             f"C_s2 {caps['s2'] * 1e15:.1f} fF, C_d1 {caps['d1'] * 1e15:.1f} fF at 5.5 GHz", "",
             "| " + " | ".join(HEAD) + " |", "|" + "---|" * len(HEAD)]
    for name, row in rows.items():
        cells = [f"{row[c]:.3g}" if isinstance(row[c], float) else str(row[c]) for c in COLUMNS]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def body(corner):
    lg0, ls0, li0 = (top_value(x, "l") for x in ("XLg", "XLs", "XLi"))
    corner.trim_path = corner.trim_header()          # written once: the cases' sessions read it side by side
    codes0 = Case(corner, "cells", li0).trim(lg0, ls0)
    caps = node_caps(corner, lg0, ls0, li0, codes0)
    cases = {name: li if isinstance(li, float) else li_for_resonance(caps[li]) for name, li in CASES}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {name: pool.submit(lambda n, li: Case(corner, n, li).study(lg0, ls0, codes0), name, li)
                for name, li in cases.items()}
    rows = {name: job.result() for name, job in jobs.items()}
    (corner.dir / f"li_study_{corner.name}.md").write_text(table(corner, rows, caps))
    with open(corner.dir / f"li_study_{corner.name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "case", *COLUMNS])
        for name, row in rows.items():
            writer.writerow([corner.name, name, *[row[c] for c in COLUMNS]])
    figures = {"c_s2_ff": caps["s2"] * 1e15, "c_d1_ff": caps["d1"] * 1e15, "cells_tb": codes0[0], "cells_tf": codes0[1]}
    for name, row in rows.items():
        figures.update({f"{name}_{c}": (float(row[c]) if isinstance(row[c], float) else row[c]) for c in COLUMNS})
    return figures


def read_rows(paths):
    """{corner: [rows]} from the bench's CSV files; a missing, empty or garbled file fails."""
    out = {}
    for path in paths:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows or any(set(r) != {"corner", "case", *COLUMNS} for r in rows):
            raise BenchError(f"{path}: no rows, or not the li_study columns")
        for r in rows:
            try:
                out.setdefault(r["corner"], []).append({"case": r["case"], "li_nh": float(r["li_nh"]),
                                                        "nf_db": float(r["nf_db"]), "s21_db": float(r["s21_db"])})
            except ValueError:
                raise BenchError(f"{path}: a figure of case {r['case']} is not a number") from None
    return out


def plot(png, paths, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    data = read_rows(paths)
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    panels = (("nf_db", "NF at 5.5 GHz (dB)", 3.8), ("s21_db", "S21 at 5.5 GHz (dB)", 11))
    for (key, title, limit), ax in zip(panels, axes):
        for corner, rows in data.items():
            rows = sorted(rows, key=lambda r: r["li_nh"])
            ax.plot([r["li_nh"] for r in rows], [r[key] for r in rows], "o-", ms=4, label=corner)
            for r in rows:
                ax.annotate(r["case"], (r["li_nh"], r[key]), fontsize=6, xytext=(3, 3), textcoords="offset points")
        ax.axhline(limit, color="r", lw=0.8)
        ax.margins(x=0.1, y=0.15)
        ax.set_xlabel("Li (nH)", fontsize=8)
        ax.set_title(title, fontsize=9)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    title = f"Wisla Li study, each case re-matched and re-trimmed (red: the row). {note}"
    fig.suptitle(textwrap.fill(title, 130), fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=80)
    plt.close(fig)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--plot"]:
        if len(sys.argv) < 6:
            sys.exit("usage: li_study.py --plot PNG NOTE CSV [CSV...]")
        try:
            plot(sys.argv[2], sys.argv[4:], sys.argv[3])
        except (OSError, BenchError) as error:
            sys.exit(f"li study plot failed: {error}")
    else:
        main(body)
