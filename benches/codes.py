"""codes bench: the trim ranges and bit order, on transistors at the corner.

The bias DAC: the core current for all 16 tb codes (tf = 3); the bank: the drain tank's resonance
for all 8 tf codes (tb = 8), from the tank's response v(dl) over the current into the cascode
(Li's current), .ac 3 to 9 GHz, peak by the parabola fit. An exhaustive trim search finds a
working code even where the DAC's bits are swapped or the bank's reach is short; these figures
do not:
  tb_low_pct, tb_high_pct   Icore at codes 0 and 15 against the mid-scale (codes 7 and 8)
  tb_step_min_ratio, tb_step_max_ratio   smallest and largest of the 15 steps over their mean
  tf_high_pct, tf_low_pct   tank resonance at codes 0 and 7 against the default code 3 (fixture.DEFAULT_TF),
                            from which the bank reaches +-5% (three units off, four more on)
  tf_step_min_ratio, tf_step_max_ratio   the 7 falling steps over their mean
The codes are shared among fixture.SESSIONS sessions side by side (codes_0, ...), on KLU, each
operating point straight from gmin stepping (fixture.SOLVERS).
"""
import numpy as np

from fixture import (DEFAULT_TB, DEFAULT_TF, SESSIONS, BenchError, board, deck, icore_at, ind_q10_z, main, op_values,
                     run_sessions, setting, top_value)
from wisla import peak, rawfile, sparams


def body(corner):
    decks = {}
    for k in range(SESSIONS):
        lines = []
        for code in range(16)[k::SESSIONS]:
            lines += icore_at(corner.vdd, code, DEFAULT_TF, "icore", code)
        for code in range(8)[k::SESSIONS]:
            lines += [*setting(corner.vdd, DEFAULT_TB, code), "ac lin 301 3e9 9e9",
                      f"write tank{code}.raw v(xdut.dl) v(xdut.d1) v(xdut.s2)"]
        decks[f"codes_{k}"] = deck("trim ranges", corner.header_path, board(), "\n".join(lines), solver="klu")
    icore = op_values("".join(run_sessions(decks, corner.dir).values()), "icore")
    if sorted(icore) != list(range(16)):
        raise BenchError("not every tb code gave a current")
    li = top_value("XLi", "l")
    resonance = {}
    for code in range(8):
        plots = rawfile.read_raw(corner.dir / f"tank{code}.raw")
        f = rawfile.vector(plots, "frequency").real
        i_li = (rawfile.vector(plots, "v(xdut.d1)") - rawfile.vector(plots, "v(xdut.s2)")) / ind_q10_z(f, li)
        z = np.abs(rawfile.vector(plots, "v(xdut.dl)") / i_li)
        resonance[code] = peak.s21_peak(f, 20 * np.log10(z))
    i = np.array([icore[k] for k in range(16)])
    r = np.array([resonance[k] for k in range(8)])
    i_mid, r_default = (i[7] + i[8]) / 2, r[DEFAULT_TF]
    i_steps, r_steps = np.diff(i), -np.diff(r)
    return {
        "tb_low_pct": float(100 * (i[0] / i_mid - 1)),
        "tb_high_pct": float(100 * (i[15] / i_mid - 1)),
        "tb_step_min_ratio": float(sparams.worst(i_steps / i_steps.mean(), "min")),
        "tb_step_max_ratio": float(sparams.worst(i_steps / i_steps.mean(), "max")),
        "tf_high_pct": float(100 * (r[0] / r_default - 1)),
        "tf_low_pct": float(100 * (r[7] / r_default - 1)),
        "tf_step_min_ratio": float(sparams.worst(r_steps / r_steps.mean(), "min")),
        "tf_step_max_ratio": float(sparams.worst(r_steps / r_steps.mean(), "max")),
        "tank_default_ghz": float(r_default / 1e9),
    }


if __name__ == "__main__":
    main(body)
