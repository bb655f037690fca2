"""rf bench: production trim, then S-parameters both ways, noise and stability at the corner.

Trim (at 27 C and 1.2 V with the corner's process and passives): the bias code nearest the
target core current, then the bank code whose S21 peak lies nearest 5.5 GHz. The codes are then
held at the corner's own temperature and supply for every figure below.

Figures (schematic or extracted as signoff's netlist is; MOS form rfmode=0 with M1's gate
resistance as an explicit element, printed beside):
  nf_db            NF at 5.5 GHz, trimmed codes, 290 K source (noiseless port resistors, by formula),
                   a point of the 4.5 to 6.5 GHz .noise sweep (100 MHz steps)
  s21_db           S21 at 5.5 GHz, trimmed codes
  s11_db           worst S11 from 5.25 to 5.75 GHz at the trimmed and the default codes
  s22_db           worst S22 from 5.25 to 5.75 GHz, trimmed codes (a figure, no row)
  s11_wide_db      the same from 5.15 to 5.85 GHz (stretch row)
  peak_offset_mhz  |S21 peak - 5.5 GHz|, trimmed codes
  k_min, delta_max Rollett K and |delta| from 0.1 to 20 GHz, at the trimmed and four extreme code pairs
  zd1_max_ohm      worst |Z_d1| (M1's drain load: v(d1) over Li's current) from 5.15 to 5.85 GHz
  re_zin_core_min_ohm  least real part looking into the core at rfg, 0.1 to 20 GHz, all five pairs
  s2_c_ff          the cascode node's capacitance at 5.5 GHz, trimmed codes: a quiet test current of
                   1 A (ac) into s2 with M2's drain held at AC ground (1 F from dl to vss, no DC
                   effect) and the input quiet, less the current that leaves s2 through Li, over
                   v(s2); C = Im(Y)/w (the capacitance that the technique resonates)
  s2_resonance_ghz 1/(2 pi sqrt(Li C)): where Li resonates that capacitance (row interstage_at_band)
and the untrimmed figures (default codes tb = 8, tf = 3) under their own names; the untrimmed NF
comes from a 3-point .noise sweep around 5.5 GHz (5.45, 5.5, 5.55 GHz).

Files in the run folder ($SIGNOFF_DIR) for the datasheet (make touchstone, make plots):
  wisla_<corner>.s2p  S from 0.1 to 20.1 GHz in 50 MHz steps, trimmed codes (Touchstone, RI, 50 ohm)
  nf_<corner>.csv     NF from 4.5 to 6.5 GHz in 100 MHz steps, trimmed codes (frequency_hz, nf_db)
Each names in its comment lines the bench, the corner, the codes, the netlist (extracted core or
schematic, read from signoff's netlist) and the MOS form.

The ngspice sessions (decks and logs in the run folder) run side by side, at most fixture.SESSIONS at
once: trim_bias_<k> and trim_frequency_<k> (the codes shared among them), then rf_figures_noise (the
.noise runs, Sparse) beside rf_figures_ac<k> (the .ac runs, KLU, the pairs shared among the rest).
"""
import pathlib

import numpy as np

from fixture import (DEFAULT_TB, DEFAULT_TF, EXTREME_PAIRS, F0, SESSIONS, board, check_same_op, deck, ind_q10_z, main,
                     gate_resistance, run_sessions, s21_of, setting, top_value, trim_codes)
from wisla import node as wisla_node
from wisla import noise, peak, rawfile, sparams, trim

WIDE = "ac lin 401 0.1e9 20.1e9"      # 50 MHz steps: 5.15, 5.25, 5.5, 5.75, 5.85 GHz are points
BAND = "ac lin 201 4.5e9 6.5e9"       # 10 MHz steps for the S21 peak
NOISE_WIDE = "noise v(rfout) vs1 lin 21 4.5e9 6.5e9"   # 100 MHz steps: 5.5 GHz is a point (trimmed codes)
NOISE = "noise v(rfout) vs1 lin 3 5.45e9 5.55e9"       # NF at 5.5 GHz alone (untrimmed codes)
NODE = "ac lin 15 5.15e9 5.85e9"      # 50 MHz steps: 5.5 GHz is a point
# The s2 probe: a test current into the cascode node and M2's drain held at AC ground, added to the
# board (ngspice names the top level's nodes inside Xdut xdut.NODE).
S2_PROBE = ["Iprobe_s2 0 xdut.s2 dc 0 ac 1", "Cprobe_dl xdut.dl 0 1"]


def netlist_kind(path):
    """'extracted core' or 'schematic core', from the first lines of signoff's netlist of the cells."""
    head = pathlib.Path(path).read_text().splitlines()[:3]
    if any(line.startswith("* wisla_core, extracted by") for line in head):
        return "extracted core"
    return "schematic core"


def write_nf_csv(path, f, nf, comment_lines):
    """NF against frequency: '# ' comment lines, '# points N', then 'frequency_hz,nf_db' and a row a point.

    The points comment lets a reader catch a file cut at a line boundary
    (datasheet_plots.read_nf_csv reads it back).
    """
    f, nf = np.asarray(f, dtype=float), np.asarray(nf, dtype=float)
    if f.shape != nf.shape or f.ndim != 1 or not (np.isfinite(f).all() and np.isfinite(nf).all()):
        raise ValueError(f"{path}: frequency and NF must be finite vectors of one length")
    lines = [f"# {line}" for line in comment_lines] + [f"# points {len(f)}", "frequency_hz,nf_db"]
    lines += [f"{fk:.9e},{nk:.6f}" for fk, nk in zip(f, nf)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def measure(corner, pairs, noisy):
    """Both .ac runs for every pair, band sweep and .noise for the noisy ones, in sessions side by side.

    `noisy` maps a pair's index to its .noise sweep. The .noise runs go on Sparse in a session of their
    own (rf_figures_noise), started first; the .ac runs on KLU, the pairs shared among the other
    SESSIONS - 1 sessions (rf_figures_ac0, ...), so that all run at once (at typical on the core
    extracted with resistance: the .noise session 10 s, three pairs of .ac runs 19 s, alone on the machine).
    Each noisy pair's operating point is written by both (op_ac<i>.raw and op_noise<i>.raw) and must
    agree (check_same_op), so that NF and S belong to one bias.
    """
    decks, ac_sessions = {"rf_figures_noise": None}, max(1, SESSIONS - 1)
    tb, tf = pairs[0]
    decks["rf_s2_node"] = deck("the cascode node s2 at the trimmed codes, M2's drain at AC ground", corner.header_path,
                               "\n".join([board(tb, tf), *S2_PROBE]),
                               "\n".join([*setting(corner.vdd, tb, tf), "alter @vs1[acmag] = 0", NODE,
                                          "write s2_node.raw v(xdut.s2) v(xdut.d1)"]), solver="klu")
    for k in range(ac_sessions):
        lines = []
        for i in range(len(pairs))[k::ac_sessions]:
            tb, tf = pairs[i]
            lines += setting(corner.vdd, tb, tf)
            if i in noisy:
                lines += ["op", f"write op_ac{i}.raw all"]
            lines += ["alter @vs1[acmag] = 1", "alter @vs2[acmag] = 0", WIDE,
                      f"write fwd{i}.raw v(rfin) v(rfout) v(xdut.d1) v(xdut.s2) v(xdut.rgm1) v(xdut.rfg)",
                      "alter @vs1[acmag] = 0", "alter @vs2[acmag] = 1", WIDE, f"write rev{i}.raw v(rfin) v(rfout)"]
            if i in noisy:
                lines += ["alter @vs1[acmag] = 1", "alter @vs2[acmag] = 0", BAND, f"write band{i}.raw v(rfout)"]
        if lines:
            decks[f"rf_figures_ac{k}"] = deck("rf figures at the corner, .ac", corner.header_path, board(),
                                              "\n".join(lines), solver="klu")
    lines = []
    for i, sweep in noisy.items():
        tb, tf = pairs[i]
        lines += [*setting(corner.vdd, tb, tf), "alter @vs1[acmag] = 1", "alter @vs2[acmag] = 0",
                  "op", f"write op_noise{i}.raw all",
                  sweep, "setplot previous", f"write noise{i}.raw inoise_spectrum"]
    decks["rf_figures_noise"] = deck("rf figures at the corner, .noise", corner.header_path, board(),
                                     "\n".join(lines), solver="sparse")
    run_sessions(decks, corner.dir)
    for i in noisy:
        check_same_op(corner.dir / f"op_ac{i}.raw", corner.dir / f"op_noise{i}.raw")


def body(corner):
    tb, tf = trim_codes(corner)
    pairs = [(tb, tf), (DEFAULT_TB, DEFAULT_TF), *EXTREME_PAIRS]
    measure(corner, pairs, noisy={0: NOISE_WIDE, 1: NOISE})
    netlist = netlist_kind(corner.netlist)

    li, rg = top_value("XLi", "l"), gate_resistance(corner.netlist)
    k_all, delta_all, rez_all, result = [], [], [], {}
    for i, pair in enumerate(pairs):
        fwd, rev = rawfile.read_raw(corner.dir / f"fwd{i}.raw"), rawfile.read_raw(corner.dir / f"rev{i}.raw")
        f = rawfile.vector(fwd, "frequency").real
        v = lambda plots, name: rawfile.vector(plots, name)  # noqa: E731
        s = sparams.from_two_runs(f, v(fwd, "v(rfin)"), v(fwd, "v(rfout)"), v(rev, "v(rfin)"), v(rev, "v(rfout)"))
        sparams.check_direction(f, s, F0)
        k, delta = sparams.rollett(s)
        k_all.append(sparams.worst(k, "min"))
        delta_all.append(sparams.worst(delta, "max"))
        i_core = (v(fwd, "v(xdut.rgm1)") - v(fwd, "v(xdut.rfg)")) / rg
        rez_all.append(sparams.worst((v(fwd, "v(xdut.rfg)") / i_core).real, "min"))
        if i > 1:
            continue
        name = "" if i == 0 else "_untrimmed"
        s11 = 20 * np.log10(np.abs(s[:, 0, 0]))
        i_li = (v(fwd, "v(xdut.d1)") - v(fwd, "v(xdut.s2)")) / ind_q10_z(f, li)
        zd1 = np.abs(v(fwd, "v(xdut.d1)") / i_li)
        fb, s21b = s21_of(corner.dir / f"band{i}.raw")
        nz = rawfile.read_raw(corner.dir / f"noise{i}.raw")
        f_nf = rawfile.vector(nz, "frequency").real
        nf = noise.nf_db(f_nf, rawfile.vector(nz, "inoise_spectrum", plot_name="Noise Spectral Density Curves").real)
        result[i] = {
            f"nf{name}_db": float(sparams.value_at(f_nf, nf, F0)),
            f"s21{name}_db": float(sparams.value_at(f, 20 * np.log10(np.abs(s[:, 1, 0])), F0)),
            f"s11{name}_band_db": sparams.band_worst(f, s11, 5.25e9, 5.75e9, "max"),
            f"s11{name}_wide_band_db": sparams.band_worst(f, s11, 5.15e9, 5.85e9, "max"),
            f"s22{name}_band_db": sparams.band_worst(f, 20 * np.log10(np.abs(s[:, 1, 1])), 5.25e9, 5.75e9, "max"),
            f"peak_offset{name}_mhz": abs(peak.s21_peak(fb, 20 * np.log10(np.abs(s21b))) - F0) / 1e6,
            f"zd1{name}_max_ohm": sparams.band_worst(f, zd1, 5.15e9, 5.85e9, "max"),
        }
        if i == 0:
            about = f"corner {corner.name}, trimmed codes tb={tb} tf={tf}; signoff rf bench; {netlist}; MOS form rfmode=0"
            sparams.write_touchstone(corner.dir / f"wisla_{corner.name}.s2p", f, s, comment_lines=[
                f"Wisla LNA, {about}"])
            write_nf_csv(corner.dir / f"nf_{corner.name}.csv", f_nf, nf, [
                f"Wisla LNA noise figure, {about}",
                "290 K source, noiseless port resistors, by formula; written by benches/rf.py"])
    node = rawfile.read_raw(corner.dir / "s2_node.raw")
    f = rawfile.vector(node, "frequency").real
    c_s2 = wisla_node.capacitance(f, 1.0, rawfile.vector(node, "v(xdut.s2)"), rawfile.vector(node, "v(xdut.d1)"),
                                  ind_q10_z(f, li), F0)
    trimmed, untrimmed = result[0], result[1]
    figures = {
        "nf_db": trimmed["nf_db"],
        "s21_db": trimmed["s21_db"],
        "s11_db": sparams.worst([trimmed["s11_band_db"], untrimmed["s11_untrimmed_band_db"]], "max"),
        "s22_db": trimmed["s22_band_db"],
        "s11_wide_db": sparams.worst([trimmed["s11_wide_band_db"], untrimmed["s11_untrimmed_wide_band_db"]], "max"),
        "peak_offset_mhz": trimmed["peak_offset_mhz"],
        "k_min": sparams.worst(k_all, "min"),
        "delta_max": sparams.worst(delta_all, "max"),
        "zd1_max_ohm": trimmed["zd1_max_ohm"],
        "re_zin_core_min_ohm": sparams.worst(rez_all, "min"),
        "s2_c_ff": c_s2 * 1e15,
        "s2_resonance_ghz": wisla_node.resonance(li, c_s2) / 1e9,
        "nf_untrimmed_db": untrimmed["nf_untrimmed_db"],
        "s21_untrimmed_db": untrimmed["s21_untrimmed_db"],
        "s11_untrimmed_db": untrimmed["s11_untrimmed_band_db"],
        "peak_offset_untrimmed_mhz": untrimmed["peak_offset_untrimmed_mhz"],
        "zd1_untrimmed_max_ohm": untrimmed["zd1_untrimmed_max_ohm"],
        "tb_code": tb,
        "tf_code": tf,
        "trim_temp_c": float(trim.TRIM_TEMP),
        "trim_vdd_v": float(trim.TRIM_VDD),
        "mos_rfmode": 0,
        "rg_m1_ohm": rg,
    }
    return {key: (float(value) if isinstance(value, (np.floating, float)) else value) for key, value in figures.items()}


if __name__ == "__main__":
    main(body)
