"""The datasheet's S-parameter and NF curves, from the rf bench's files at every corner.

Run from the project's root after `make touchstone` (make plots). Reads build/touchstone/:
  wisla_<corner>.s2p   S from 0.1 to 20.1 GHz, trimmed codes (the rf bench's Touchstone file)
  nf_<corner>.csv      NF from 4.5 to 6.5 GHz, trimmed codes (the rf bench's NF file)
  commit               the commit that the rf runs were made at (make touchstone writes it)
for every corner of signoff/wisla.toml (the core extracted with resistance), and writes
  doc/sparams.png      |S11|, |S21|, |S12|, |S22| in dB from 0.1 to 20 GHz, a curve a corner,
                       the band 5.15 to 5.85 GHz shaded
  doc/nf.png           NF from 4.5 to 6.5 GHz, a curve a corner
Each title names the netlist the files say they come from (extracted core or schematic), the rf
bench, the trimmed codes (in the legend, read from each file) and the commit.

A missing, truncated or garbled file, a corner without its files, or a file that does not name its
corner, codes and netlist stops the script with a message naming the file (exit 1).

    python3 benches/datasheet_plots.py              the two plots
    python3 benches/datasheet_plots.py --corners    the corner names, one a line (make touchstone)
    python3 benches/datasheet_plots.py --commit     the commit as the plots name it
"""
import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from wisla import sparams  # noqa: E402
from wisla.errors import MeasureError  # noqa: E402

CONFIG = ROOT / "signoff" / "wisla.toml"
DATA = ROOT / "build" / "touchstone"
PLOTS = {"sparams": ROOT / "doc" / "sparams.png", "nf": ROOT / "doc" / "nf.png"}
S_SPAN = (0.1e9, 20e9)            # the plotted S span; each file must cover it
NF_SPAN = (4.5e9, 6.5e9)          # the plotted NF span
BAND = (5.15e9, 5.85e9)           # shaded: the widest band of the rows (s11_wide)
DPI = 100
PORTS = {"S11": (0, 0), "S21": (1, 0), "S12": (0, 1), "S22": (1, 1)}   # name: (row, column) of S
ABOUT = re.compile(r"corner (?P<corner>\w+), trimmed codes tb=(?P<tb>\d+) tf=(?P<tf>\d+); "
                   r"signoff rf bench; (?P<netlist>extracted core|schematic core)")


class DatasheetError(Exception):
    """A file that the plots need is missing, garbled, or does not say what it holds."""


def config_corners(path=CONFIG):
    """The corner names of a signoff configuration: its includes' corners first, then its own."""
    path = pathlib.Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as exc:
        raise DatasheetError(f"{path}: cannot read configuration ({exc.strerror})") from None
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: not TOML ({exc})") from None
    included = config.get("include", [])
    names = []
    for name in [included] if isinstance(included, str) else included:
        names += config_corners(ROOT / name if not pathlib.Path(name).is_absolute() else name)
    for corner in config.get("corner", []):
        if not isinstance(corner, dict) or not re.fullmatch(r"\w+", str(corner.get("name", ""))):
            raise DatasheetError(f"{path}: a [[corner]] without a plain name")
        names.append(corner["name"])
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a corner is named twice: {names}")
    return names


def about(comment_lines, path, corner):
    """What a file's comment lines say it holds: {'corner', 'tb', 'tf', 'netlist'}; it must be `corner`'s."""
    for line in comment_lines:
        found = ABOUT.search(line)
        if found:
            said = found.groupdict()
            if said["corner"] != corner:
                raise DatasheetError(f"{path}: holds corner {said['corner']}, not {corner}")
            return {"corner": corner, "tb": int(said["tb"]), "tf": int(said["tf"]), "netlist": said["netlist"]}
    raise DatasheetError(f"{path}: no comment line names its corner, trimmed codes and netlist "
                         f"(as the rf bench writes them)")


def covers(path, f, span):
    """Raise unless the frequencies f (Hz) run from span[0] to span[1] or beyond."""
    if not (f[0] <= span[0] * (1 + 1e-9) and f[-1] >= span[1] * (1 - 1e-9)):
        raise DatasheetError(f"{path}: runs from {f[0]:.6g} to {f[-1]:.6g} Hz, the plot needs "
                             f"{span[0]:.6g} to {span[1]:.6g} Hz")


def read_s2p(path, corner, span=S_SPAN):
    """The rf bench's Touchstone file of a corner: (f in Hz, S (n, 2, 2), about)."""
    path = pathlib.Path(path)
    try:
        f, S, z0 = sparams.read_touchstone(path)
    except MeasureError as exc:
        raise DatasheetError(str(exc)) from None
    if z0 != 50.0:
        raise DatasheetError(f"{path}: reference impedance {z0:g} ohm, the datasheet's is 50 ohm")
    covers(path, f, span)
    comments = [line.partition("!")[2] for line in path.read_text(encoding="latin-1").splitlines() if "!" in line]
    return f, S, about(comments, path, corner)


def s_db(S):
    """|S11|, |S21|, |S12|, |S22| in dB of S (n, 2, 2), where S21 = S[:, 1, 0] is port 1 to port 2."""
    S = np.asarray(S, dtype=complex)
    if S.ndim != 3 or S.shape[1:] != (2, 2):
        raise DatasheetError(f"S must have shape (n, 2, 2), has {S.shape}")
    with np.errstate(divide="ignore"):
        return {name: 20 * np.log10(np.abs(S[:, i, j])) for name, (i, j) in PORTS.items()}   # |S| = 0: -inf


def read_nf_csv(path, corner, span=NF_SPAN):
    """The rf bench's NF file of a corner: (f in Hz, NF in dB, about).

    The file: '# ' comment lines with '# points N' among them, the header 'frequency_hz,nf_db', then
    N rows of two numbers, frequency increasing. NF is never below 0 dB (F >= 1 by its formula).
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{path}: cannot read NF file ({getattr(exc, 'strerror', None) or exc})") from None
    comments, rows, declared, header = [], [], None, False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            comments.append(line[1:].strip())
            found = re.fullmatch(r"points\s+(\d+)", comments[-1])
            declared = int(found[1]) if found else declared
            continue
        if not line.strip():
            continue
        if not header:
            if line.strip().replace(" ", "") != "frequency_hz,nf_db":
                raise DatasheetError(f"{path}: line {number} should be the header 'frequency_hz,nf_db', "
                                     f"is {line[:60]!r}")
            header = True
            continue
        fields = line.split(",")
        if len(fields) != 2:
            raise DatasheetError(f"{path}: line {number} has {len(fields)} values, a row has 2 (truncated or garbled)")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} holds a value that is not a number: {line[:60]!r}") from None
    if not rows:
        raise DatasheetError(f"{path}: no data rows")
    if declared is None or declared != len(rows):
        raise DatasheetError(f"{path}: truncated or garbled: {len(rows)} rows, its '# points' comment gives {declared}")
    f, nf = np.array(rows).T
    if not (np.isfinite(f).all() and np.isfinite(nf).all()):
        raise DatasheetError(f"{path}: holds a NaN or infinite value")
    if not (np.diff(f) > 0).all():
        raise DatasheetError(f"{path}: frequency is not increasing")
    if (nf < 0).any():
        raise DatasheetError(f"{path}: NF below 0 dB at {f[np.argmax(nf < 0)]:.6g} Hz")
    covers(path, f, span)
    return f, nf, about(comments, path, corner)


def commit():
    """The short hash of HEAD, with '+changes' when tracked files (the two plots aside) differ from it."""
    def git(*args):
        done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            raise DatasheetError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  *(f":(exclude){p.relative_to(ROOT)}" for p in PLOTS.values()))
    return head + ("+changes" if changed else "")


def load(data, corners):
    """Every corner's curves and the commit of the runs, from the folder `data`."""
    data = pathlib.Path(data)
    stamp = data / "commit"
    try:
        made_at = stamp.read_text().strip()
    except OSError as exc:
        raise DatasheetError(f"{stamp}: cannot read the runs' commit ({exc.strerror}); run make touchstone") from None
    if not re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", made_at):
        raise DatasheetError(f"{stamp}: not a commit: {made_at[:60]!r}")
    curves = {}
    for corner in corners:
        f, S, said = read_s2p(data / f"wisla_{corner}.s2p", corner)
        f_nf, nf, said_nf = read_nf_csv(data / f"nf_{corner}.csv", corner)
        if said_nf != said:
            raise DatasheetError(f"{data / f'nf_{corner}.csv'}: says {said_nf}, its Touchstone file {said}")
        db = s_db(S)
        if not all(np.isfinite(curve).all() for curve in db.values()):
            raise DatasheetError(f"{data / f'wisla_{corner}.s2p'}: an S-parameter is exactly 0 (minus infinity dB)")
        curves[corner] = {"f": f, "s": db, "f_nf": f_nf, "nf": nf, **said}
    return curves, made_at


def source_line(curves, made_at, plotted_at):
    """Where the curves come from, for a title."""
    netlists = sorted({c["netlist"] for c in curves.values()})
    made = f"commit {made_at}" if made_at == plotted_at else f"runs at commit {made_at}, plotted at {plotted_at}"
    return (f"{' and '.join(netlists)} (wisla_core{' from its layout' if netlists == ['extracted core'] else ''}), "
            f"signoff rf bench, trimmed codes per corner; {made}")


def label(curve):
    return f"{curve['corner']} (tb {curve['tb']}, tf {curve['tf']})"


def plot(curves, made_at, plotted_at, out=PLOTS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    source = source_line(curves, made_at, plotted_at).replace("; ", ";\n", 1)    # the commit on a line of its own

    fig, axes = plt.subplots(2, 2, figsize=(9, 6.4), dpi=DPI, sharex=True)
    for ax, name in zip(axes.flat, PORTS):
        for k, curve in enumerate(curves.values()):
            keep = (curve["f"] >= S_SPAN[0] * (1 - 1e-9)) & (curve["f"] <= S_SPAN[1] * (1 + 1e-9))
            ax.plot(curve["f"][keep] / 1e9, curve["s"][name][keep], color=f"C{k}", lw=1, label=label(curve))
        ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.25, lw=0)
        ax.set_title(f"|{name}| (dB)", fontsize=9)
        ax.set_xlim(0, S_SPAN[1] / 1e9)
        ax.grid(alpha=0.3)
        ax.tick_params(labelsize=7)
    for ax in axes[1]:
        ax.set_xlabel("frequency (GHz)", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    fig.suptitle(f"Wisla S-parameters in 50 ohm, 0.1 to 20 GHz; shaded 5.15 to 5.85 GHz\n{source}", fontsize=8)
    fig.tight_layout()
    save(fig, out["sparams"], plt)

    fig, ax = plt.subplots(figsize=(7.2, 4.4), dpi=DPI)
    for k, curve in enumerate(curves.values()):
        ax.plot(curve["f_nf"] / 1e9, curve["nf"], "o-", ms=2.5, color=f"C{k}", lw=1, label=label(curve))
    ax.axvline(5.5, color="grey", lw=0.8, ls=":")
    ax.set_xlim(NF_SPAN[0] / 1e9, NF_SPAN[1] / 1e9)
    ax.set_xlabel("frequency (GHz)", fontsize=8)
    ax.set_ylabel("NF (dB), 290 K source", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    ax.set_title(f"Wisla noise figure, 4.5 to 6.5 GHz (.noise, 100 MHz steps)\n{source}", fontsize=8)
    fig.tight_layout()
    save(fig, out["nf"], plt)


def save(fig, path, plt):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", action="store_true", help="print the configuration's corners and stop")
    parser.add_argument("--commit", action="store_true", help="print the commit as the plots name it and stop")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--data", default=str(DATA))
    parser.add_argument("--out", default=str(PLOTS["sparams"].parent), help="folder of sparams.png and nf.png")
    args = parser.parse_args(argv)
    try:
        corners = config_corners(args.config)
        if not corners:
            raise DatasheetError(f"{args.config}: no corners")
        if args.corners:
            print("\n".join(corners))
            return 0
        if args.commit:
            print(commit())
            return 0
        curves, made_at = load(args.data, corners)
        out = pathlib.Path(args.out)
        plot(curves, made_at, commit(), {"sparams": out / "sparams.png", "nf": out / "nf.png"})
    except DatasheetError as exc:
        print(f"datasheet_plots: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
