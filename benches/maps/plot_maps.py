"""doc/trim_maps.png from the recorded trim maps (doc/records/summary_<corner>.csv, make model-maps).

Left: the core current against the bias code tb (the transistors' operating point on the extracted
core, bank at the trimmed code). Right: the model's S21 peak against the bank code tf at the
trimmed tb. A missing or garbled record fails with its name.
"""
import csv
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold", "ss_bcs_hot"]


def read(corner):
    path = ROOT / "doc" / "records" / f"summary_{corner}.csv"
    if not path.exists():
        sys.exit(f"plot_maps: no record {path} (run make model-maps)")
    text = path.read_text()
    found = re.search(r"trimmed tb=(\d+) tf=(\d+)", text)
    if not found:
        sys.exit(f"plot_maps: {path} names no trimmed codes")
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    try:
        data = [{k: float(v) for k, v in row.items()} for row in rows]
    except (TypeError, ValueError) as error:
        sys.exit(f"plot_maps: {path}: unreadable value ({error})")
    if len(data) != 128:
        sys.exit(f"plot_maps: {path} holds {len(data)} code pairs, not 128")
    return int(found[1]), int(found[2]), data


def main():
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for corner in CORNERS:
        tb_trim, tf_trim, data = read(corner)
        bias = sorted({(int(r["tb"]), r["icore_ma"]) for r in data if int(r["tf"]) == tf_trim})
        line, = left.plot([b for b, _ in bias], [i for _, i in bias], marker=".", label=f"{corner} (tb {tb_trim})")
        left.plot([tb_trim], [dict(bias)[tb_trim]], "o", color=line.get_color(), mfc="none")
        bank = sorted((int(r["tf"]), r["s21_peak_ghz"]) for r in data if int(r["tb"]) == tb_trim)
        line, = right.plot([t for t, _ in bank], [f for _, f in bank], marker=".", label=f"{corner} (tf {tf_trim})")
        right.plot([tf_trim], [dict(bank)[tf_trim]], "o", color=line.get_color(), mfc="none")
    left.axhline(3.0, color="grey", lw=0.8, ls="--")
    left.set(xlabel="bias code tb", ylabel="core current (mA)", title="core current (extracted core, corner's T and vdd)")
    right.axhspan(5.3, 5.7, color="grey", alpha=0.15)
    right.axhline(5.5, color="grey", lw=0.8, ls="--")
    right.set(xlabel="bank code tf", ylabel="S21 peak (GHz)", title="S21 peak at the trimmed tb (model)")
    for ax in (left, right):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        ax.title.set_fontsize(9)
    fig.suptitle(f"Trim maps, make model-maps at {rev}; circles: the production trim's codes", fontsize=9)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "trim_maps.png")


if __name__ == "__main__":
    main()
