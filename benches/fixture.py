"""The board around the Wisla top level, shared by the command benches.

Each bench is a command that signoff runs once a corner (and sample). It reads the corner's
header ($SIGNOFF_HEADER: models, seed, .temp, .param vdd) and the cells' netlist
($SIGNOFF_NETLIST: wisla_core and the blocks under it, schematic or extracted), adds the
levels above (cells/wisla.spice, cells/ind_q10.spice) and the board below, runs ngspice in
$SIGNOFF_DIR and prints only figures.

Every deck simulates a copy of signoff's netlist with its extracted wire and via resistors scaled
to the corner's resistor corner, each with the metals' temperature coefficient, so that the deck's
temperature moves them (python/wisla/wires.py: the extraction writes typical figures at every
corner): the production trim at 27 C sees the corner's wires at 27 C. Every bench prints the scale
at the corner's temperature as wire_scale, at the trim's 27 C as wire_scale_trim, and the number
of resistors scaled as wire_resistors (none on a schematic or capacitance-only netlist).

The board: vdd and vdd_rf from two sources at the corner's supply (the core current is
vdd_rf's current), iref as 50 uA from vdd with a 1 Mohm output resistance, each trim pin
driven from a CMOS level (0 or vdd) through 1 kohm, and 50 ohm ports at rfin and rfout.
"""
import math
import os
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from wisla import MeasureError, model, ngspice, peak, rawfile, trim, wires  # noqa: E402

DEFAULT_TB, DEFAULT_TF = 8, 3          # the untrimmed codes: the DAC's middle and the bank's default (three
                                       # units down to code 0, four up to code 7: +-5% in frequency each way)
ICORE_TARGET = 3.0e-3                  # the bias trim's aim, A
EXTREME_PAIRS = [(0, 0), (0, 7), (15, 0), (15, 7)]
F0 = 5.5e9


class BenchError(RuntimeError):
    """A bench that cannot produce its figures: it exits non-zero, never prints a stand-in."""


class Corner:
    """The corner (and sample) that signoff asked for, read from its environment."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError("run this bench through signoff (signoff sim signoff/wisla.toml BENCH): "
                             "missing " + ", ".join(missing))
        self.header_path = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.extracted = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.header = self.header_path.read_text()
        if not re.search(r"(?m)^\.temp\s", self.header) or not re.search(r"(?m)^\.param\s+vdd\s*=", self.header):
            raise BenchError(f"{self.header_path} holds no .temp or .param vdd line")
        # the copy that every deck of this corner simulates: wires and vias at the corner's figures
        global NETLIST
        self.netlist = self.dir / "cells_at_corner_wires.spice"
        try:
            self.wire_scale, self.wire_scale_trim, self.wire_resistors = wires.write_scaled(
                self.extracted, self.netlist, self.header, self.temp)
        except MeasureError as error:
            raise BenchError(f"wire scale: {error}") from None
        NETLIST = self.netlist

    def trim_header(self):
        """The production test condition: this corner's process and passives at 27 C and 1.2 V."""
        path = self.dir / "trim_header.spice"
        path.write_text(trim.trim_header(self.header))
        return path


NETLIST = None   # the corner's scaled copy of signoff's netlist, once a Corner has been read


def top_value(instance, key):
    """A value from the top level's netlist (an inductor's l, M1's gate resistance), read, not copied."""
    text = (ROOT / "cells" / "wisla.spice").read_text()
    line = re.search(rf"(?im)^{re.escape(instance)}\s.*$", text)
    if not line:
        raise BenchError(f"cells/wisla.spice has no element {instance}")
    if key == "value":
        word = line[0].split()[3]
    else:
        found = re.search(rf"\b{key}\s*=\s*(\S+)", line[0])
        if not found:
            raise BenchError(f"element {instance} in cells/wisla.spice has no {key}=")
        word = found[1]
    return spice_number(word)


def spice_number(word):
    """A SPICE number with its scale suffix (5.5n, 0.82, 20f): wisla.ngspice.spice_number."""
    try:
        return ngspice.spice_number(word)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def ind_q10_r(l):
    """The series resistance of an ind_q10 of inductance l (Q of 10 at 5.5 GHz), as the model has it."""
    return model.ind_r(l)


def ind_q10_z(f, l):
    """The impedance of an ind_q10 of inductance l over frequencies f: j 2 pi f l plus its fixed
    series resistance (ind_q10_r)."""
    return 2j * np.pi * f * l + ind_q10_r(l)


# The linear solver of a session, and how its operating points start.
#   klu:    KLU; for op and .ac runs (on the core extracted with resistance: 0.85 s an operating point
#           and 11 ms an .ac point, against 2.9 s and 20 ms with Sparse). Not for .noise: ngspice-45
#           stops with "Noise simulation is not (yet) supported with 'option KLU'".
#   sparse: Sparse 1.3, ngspice's default here; for .noise.
# Both skip the first plain Newton run (noopiter) and go straight to dynamic gmin stepping. On the
# resistive extraction the plain run never converges (not in 1000 iterations), and the gmin stepping
# that follows starts from zero anyway, so those 100 iterations bought nothing: an operating point
# takes 52 iterations instead of 153, and its node voltages agree with the old path's to 2e-10.
SOLVERS = {
    "klu": ["option klu", "option noopiter"],
    "sparse": ["option sparse", "option noopiter"],
}
# How ngspice's log names each solver at the start of every analysis.
SOLVER_NAMES = {"klu": "KLU", "sparse": "SPARSE 1.3"}


def deck(title, header_path, board, control, netlist=None, top=None, solver=None):
    """A whole deck: header, the cells' netlist, the levels above, the board and a control block.

    `top` replaces the levels above (cells/wisla.spice and cells/ind_q10.spice) by other files, as
    the Li study does with its copies. `solver` ("klu" or "sparse", see SOLVERS) sets the session's
    linear solver; None leaves ngspice's default and its plain first Newton run.
    """
    netlist = netlist or NETLIST or os.environ["SIGNOFF_NETLIST"]
    top = top or [ROOT / "cells" / "wisla.spice", ROOT / "cells" / "ind_q10.spice"]
    if solver is not None and solver not in SOLVERS:
        raise BenchError(f"unknown solver {solver!r} (one of {sorted(SOLVERS)})")
    return "\n".join([
        f"* {title}",
        f'.include "{header_path}"',
        f'.include "{netlist}"',
        *[f'.include "{path}"' for path in top],
        board,
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *(SOLVERS[solver] if solver else []),
        control,
        ".endc",
        ".end",
        "",
    ])


def setting(vdd, tb, tf):
    """Control lines that put the board at a supply and a pair of codes without reloading the circuit.

    `alter` changes the supplies and each trim pin's source in place, so nothing is reloaded (a
    `reset` reloads the deck) and a mismatch sample keeps its one draw by construction. (An
    operating point that ngspice reaches by gmin stepping starts from zero all the same.)
    Temperature is changed with `option temp`, which also needs no reset.
    """
    lines = [f"alter vdd dc = {vdd}", f"alter vdd_rf dc = {vdd}"]
    for code, value, width in (("tb", tb, 4), ("tf", tf, 3)):
        if not 0 <= value < 2 ** width:
            raise BenchError(f"{code} = {value} is not a code of {width} bits")
        lines += [f"alter vp{code}{k} dc = {vdd if (value >> k) & 1 else 0}" for k in range(width)]
    return lines


def icore_at(vdd, tb, tf, prefix, key):
    """Control lines: the board at a supply and codes, an operating point, its core current recorded."""
    return [*setting(vdd, tb, tf), "op", "let icore = -i(vdd_rf)", record(prefix, key, "icore")]


def gate_resistance(netlist=None, top_text=None):
    """M1's gate resistance element for a deck on NETLIST (signoff's by default), read from the top
    level's parameters: rg_m1 (the whole drawn gate) on a capacitance-only or schematic netlist, and
    rg_m1_poly (the fingers' poly alone) on an extraction with resistance, which carries the rest
    itself. An extraction with resistance is told by its wire resistors between Magic's sub-nodes
    (NET__SUFFIX)."""
    top_text = top_text if top_text is not None else (ROOT / "cells" / "wisla.spice").read_text()
    line = re.search(r"(?im)^\.subckt\s+wisla\s.*$", top_text)
    params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line[0])) if line else {}
    if "rg_m1" not in params or "rg_m1_poly" not in params:
        raise BenchError("the top level's .subckt wisla line has no rg_m1 and rg_m1_poly")
    netlist = pathlib.Path(netlist or NETLIST or os.environ["SIGNOFF_NETLIST"])
    resistive = re.search(r"(?m)^R\S*\s+(?:\S+__\S*\s+\S+|\S+\s+\S+__\S*)\s+\S+", netlist.read_text())
    return spice_number(params["rg_m1_poly" if resistive else "rg_m1"])


def board(tb=DEFAULT_TB, tf=DEFAULT_TF, source=None, rg=None):
    """The board around Xdut. Trim codes are the parameters tb and tf (alterparam-able); `setting`
    changes them in place.

    Port 1 is a source behind 50 ohm at rfin: by default dc 0 with an ac magnitude a1; `source`
    gives other lines that drive the node p1 instead (transient tones or an edge). Port 2 is
    50 ohm at rfout with an ac source of magnitude a2 behind it (0 unless a run drives port 2).
    Both port resistors are noiseless: NF is referred to the 290 K source by formula. M1's gate
    resistance element is `rg` ohm, by default gate_resistance() of signoff's netlist.
    """
    bits = []
    for code, width in (("tb", 4), ("tf", 3)):
        for k in range(width):
            pin = f"{code}{k}"
            bits.append(f"Vp{pin} p{pin} 0 {{vdd*(floor({code}/{2**k})-2*floor({code}/{2**(k+1)}))}}")
            bits.append(f"Rp{pin} p{pin} {pin} 1k")
    source = source or "Vs1 p1 0 dc 0 ac {a1}"
    lines = [
        f".param tb={tb} tf={tf} a1=1 a2=0",
        "Vdd vdd 0 {vdd}",
        "Vdd_rf vdd_rf 0 {vdd}",
        "Iref vdd iref 50u",
        "Rref vdd iref 1meg",
        *bits,
        source,
        "Rs1 p1 rfin 50 noisy=0",
        "Vs2 p2 0 dc 0 ac {a2}",
        "Rs2 p2 rfout 50 noisy=0",
        f"Xdut rfin rfout vdd_rf vdd 0 iref tb0 tb1 tb2 tb3 tf0 tf1 tf2 wisla rg_m1={gate_resistance() if rg is None else rg:.6g}",
    ]
    return "\n".join(lines)


def run(deck_text, folder, name, timeout_s=900):
    """ngspice in batch; its log is checked for errors and for an operating point that failed.

    Returns what the control block echoed into NAME.values (see `record`), which ngspice's own
    notes cannot interleave as they can its log.
    """
    values = pathlib.Path(folder) / f"{name}.values"
    values.unlink(missing_ok=True)
    log = ngspice.run(deck_text.replace(VALUES, str(values)), folder, name, timeout_s=timeout_s)
    check_solver(deck_text, log, name)
    # ngspice's homotopies run in turn: dynamic gmin stepping, true gmin stepping, source stepping;
    # a solution that one of them reaches is the operating point. Only when all fail does ngspice
    # fall back on a transient from zero, whose end may be any state: that is an error here.
    if re.search(r"(?i)transient op|source stepping failed", log):
        raise BenchError(f"{name}: an operating point did not converge by itself (see {folder}/{name}.log)")
    return values.read_text() if values.exists() else ""


def check_solver(deck_text, log, name):
    """A deck that chose a solver (deck(..., solver=...)) must have run every analysis on it.

    ngspice names the solver at the start of each analysis; a session whose option was not taken
    (a .noise on KLU, say) fails here rather than giving quietly different figures.
    """
    chosen = [key for key, lines in SOLVERS.items() if all(line in deck_text.splitlines() for line in lines)]
    if not chosen:
        return
    used = set(re.findall(r"(?m)^Using (.+?) as Direct Linear Solver\s*$", log))
    if used != {SOLVER_NAMES[chosen[0]]}:
        raise BenchError(f"{name}: the deck chose {SOLVER_NAMES[chosen[0]]}, but ngspice's log names "
                         f"{sorted(used) or 'no solver'}")


SESSIONS = 3   # ngspice sessions that one bench runs side by side (each single-threaded)


def run_sessions(decks, folder, workers=SESSIONS, timeout_s=900):
    """Run several decks ({name: deck text}) as separate ngspice sessions, at most `workers` at once.

    Each is a `run` (same checks, its own NAME.sp, .log and .values in folder); returns {name: values
    text}. Any session's failure is raised once all have stopped. Every session of a bench reads the
    same header and board, so a mismatch sample draws the same devices from the same seed in each.
    """
    if not decks:
        return {}
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(decks)))) as pool:
        futures = {name: pool.submit(run, text, folder, name, timeout_s) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}


# Two operating points of one circuit, solved apart (another session, another solver), are the same
# when every node voltage and branch current agrees to the convergence tolerances: the header's
# reltol, ngspice's vntol (1 uV) and abstol (1 pA).
OP_RELTOL, OP_VNTOL, OP_ABSTOL = 1e-4, 1e-6, 1e-12


def check_same_op(path_a, path_b):
    """Raise BenchError unless the operating points written (`write FILE all` after `op`) to two raw
    files hold the same vectors and agree within OP_RELTOL and OP_VNTOL (voltages) or OP_ABSTOL
    (currents). Returns the largest difference as a fraction of its tolerance."""
    a, b = (_op_vectors(path) for path in (path_a, path_b))
    if set(a) != set(b):
        raise BenchError(f"{path_a} and {path_b} hold different vectors: "
                         f"{sorted(set(a) ^ set(b))[:5]}")
    worst, where = 0.0, None
    for name in a:
        floor = OP_VNTOL if name.startswith("v(") else OP_ABSTOL
        ratio = abs(a[name] - b[name]) / (OP_RELTOL * max(abs(a[name]), abs(b[name])) + floor)
        if math.isnan(ratio) or ratio > worst:
            worst, where = ratio, name
            if math.isnan(ratio):
                break
    if not worst <= 1.0:
        raise BenchError(f"the operating points in {path_a} and {path_b} differ: {where} is "
                         f"{a[where]!r} against {b[where]!r}")
    return worst


def _op_vectors(path):
    """{name: value} of the one-point operating-point plot in a raw file."""
    plots = rawfile.read_raw(path)
    if len(plots) != 1 or plots[0].is_complex:
        raise BenchError(f"{path} is not one real operating point")
    values = {}
    for name, vector in plots[0].vectors.items():
        if len(vector) != 1:
            raise BenchError(f"{path}: {name} has {len(vector)} points, not one operating point")
        values[name] = float(vector[0])
    return values


VALUES = "@VALUES@"


def record(prefix, k, vector):
    """A control line that appends 'PREFIX k value' to the run's values file."""
    return f"echo {prefix} {k} $&{vector} >> {VALUES}"


def record_exact(prefix, k, vector):
    """Control lines that append 'PREFIX_k = value' to the run's values file with every figure that
    ngspice's print gives (numdgt 15), where `record`'s echo gives six: for a value that the session
    compares (keep_nearest) and Python then compares again (exact_values), so that both compare the
    same numbers."""
    return ["set numdgt=15", f"let {prefix}_{k} = {vector}", f"print {prefix}_{k} >> {VALUES}"]


def exact_values(text, prefix):
    """Lines 'PREFIX_k = value' that `record_exact` wrote, as {k: value}; an unreadable line or a
    repeated k fails."""
    values = {}
    for line in re.findall(rf"(?m)^{prefix}_.*$", text):
        found = re.fullmatch(rf"{prefix}_(\d+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise BenchError(f"unreadable or empty value: {line!r}")
        k = int(found[1])
        if k in values:
            raise BenchError(f"{prefix}_{k} printed twice")
        try:
            values[k] = float(found[2])
        except ValueError:
            raise BenchError(f"unreadable value: {line!r}") from None
    return values


# The session's own choice of a code, for a bench that must stay in one session (a mismatch sample
# keeps its one draw): before the sweep, nearest_start(); after each code's value, keep_nearest();
# after the sweep, at_kept_code() runs lines for the kept code alone, and record_kept() writes it,
# for Python to check against its own choice (trim.bias_code on exact_values).
def nearest_start():
    """Control lines that open a sweep for the code nearest a target: none kept yet."""
    return ["let kept_code = -1", "let kept_distance = 1e300"]


def keep_nearest(code, vector, target):
    """Control lines after a code's value (a vector of the current plot): the session keeps `code`
    if the value lies strictly nearer `target` than every code before it. Codes swept in rising order
    thus give ties to the lower code, as trim.bias_code does; a value 1e300 or more from it (or a NaN) is never kept."""
    return [f"let nearest_distance = abs({vector} - ({float(target)!r}))", "if nearest_distance lt kept_distance",
            "let kept_distance = nearest_distance", f"let kept_code = {int(code)}", "end"]


def at_kept_code(codes, lines_for):
    """Control lines that run lines_for(code) for the kept code alone (none if no code was kept)."""
    lines = []
    for code in codes:
        lines += [f"if kept_code eq {int(code)}", *lines_for(code), "end"]
    return lines


def record_kept(prefix):
    """A control line that writes the kept code as 'PREFIX 0 code' (-1 if none was kept)."""
    return record(prefix, 0, "kept_code")


def op_values(text, prefix):
    """Lines 'PREFIX k value' that `record` wrote, as {k: value}; a missing value or a repeated k fails."""
    values = {}
    for line in re.findall(rf"(?m)^{prefix}\s.*$", text):
        found = re.fullmatch(rf"{prefix}\s+(\d+)\s+(\S+)\s*", line)
        if not found:
            raise BenchError(f"unreadable or empty value: {line!r}")
        k, value = found[1], found[2]
        if int(k) in values:
            raise BenchError(f"{prefix} {k} printed twice")
        values[int(k)] = float(value)
    return values


def trim_bias(corner):
    """Production step 1: at 27 C and 1.2 V, Icore for tb = 0..15 at tf = 3; the nearest to target.

    The sixteen codes are shared among SESSIONS sessions (trim_bias_0, ...) that run side by side.
    """
    header, decks = corner.trim_header(), {}
    for k in range(SESSIONS):
        lines = [line for code in range(16)[k::SESSIONS]
                 for line in icore_at(trim.TRIM_VDD, code, DEFAULT_TF, "trim_icore", code)]
        decks[f"trim_bias_{k}"] = deck("bias trim at the production condition", header, board(tf=DEFAULT_TF),
                                       "\n".join(lines), solver="klu")
    currents = op_values("".join(run_sessions(decks, corner.dir).values()), "trim_icore")
    return trim.bias_code(currents, ICORE_TARGET), currents


def trim_frequency(corner, tb):
    """Production step 2: at that tb, S21 from 4.5 to 6.5 GHz for tf = 0..7; the peak nearest 5.5 GHz.

    The eight codes are shared among SESSIONS sessions (trim_frequency_0, ...) that run side by side.
    """
    header, decks = corner.trim_header(), {}
    for k in range(SESSIONS):
        lines = []
        for code in range(8)[k::SESSIONS]:
            lines += [*setting(trim.TRIM_VDD, tb, code), "ac lin 201 4.5e9 6.5e9", f"write trim_tf{code}.raw v(rfout)"]
        decks[f"trim_frequency_{k}"] = deck("frequency trim at the production condition", header, board(tb=tb),
                                            "\n".join(lines), solver="klu")
    run_sessions(decks, corner.dir)
    peaks = {}
    for code in range(8):
        f, s21 = s21_of(corner.dir / f"trim_tf{code}.raw")
        peaks[code] = peak.s21_peak(f, 20 * np.log10(np.abs(s21)))
    return trim.freq_code(peaks, F0), peaks


def s21_of(path):
    """S21 of a forward .ac run: twice the output port's voltage over the source's EMF of 1 V."""
    plots = rawfile.read_raw(path)
    return rawfile.vector(plots, "frequency").real, 2 * rawfile.vector(plots, "v(rfout)")


def trim_codes(corner):
    """The whole production trim: bias, then frequency at that bias."""
    tb, _ = trim_bias(corner)
    tf, _ = trim_frequency(corner, tb)
    return tb, tf


def available_amplitude(p_dbm, rs=50.0):
    """The EMF amplitude of a source behind rs whose available power is p_dbm."""
    return math.sqrt(8 * rs * 1e-3 * 10 ** (p_dbm / 10))


def print_figures(figures):
    """Only figures go to standard output, one 'name = value' a line."""
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(body):
    """Run a bench body; any failure exits non-zero with its reason on standard error."""
    try:
        corner = Corner()
        figures = body(corner)
        figures.update(wire_scale=float(corner.wire_scale), wire_scale_trim=float(corner.wire_scale_trim),
                       wire_resistors=corner.wire_resistors)
        print_figures(figures)
    except Exception as error:  # every failure, the package's own errors included, fails the bench
        print(f"bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
