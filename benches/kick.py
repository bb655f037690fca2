"""kick bench: an edge at the input from the operating point; the ringing at the output.

K cannot see a pole already unstable with 50 ohm at both ports, so a 50 mV step with a 100 ps edge
is fed through the 50 ohm source at 1 ns, at the trimmed codes and the four extreme code pairs
(tb 0 or 15 with tf 0 or 7). ring_ratio is the largest peak-to-peak output swing in the last
2 ns of a 10 ns window after the edge over the largest in its first 2 ns: a settling circuit
reads well under 1, an oscillating one near or above 1. The worst of the five pairs is printed.
Each transient starts from its own operating point; the pairs are shared among fixture.SESSIONS
sessions side by side (kick_0, ...), on KLU, each operating point straight from gmin stepping
(fixture.SOLVERS).
"""
import numpy as np

from fixture import EXTREME_PAIRS, SESSIONS, BenchError, board, deck, main, run_sessions, setting, trim_codes
from wisla import rawfile, sparams

EDGE = 1e-9


def swing(t, v, t0, t1):
    window = (t >= t0) & (t <= t1)
    if window.sum() < 20:
        raise BenchError(f"fewer than 20 points from {t0} to {t1} s")
    return float(v[window].max() - v[window].min())


def body(corner):
    tb, tf = trim_codes(corner)
    pairs = [(tb, tf), *EXTREME_PAIRS]
    source = "Vs1 p1 0 pulse(0 0.05 1n 100p 100p 1 2)"
    decks = {}
    for k in range(SESSIONS):
        lines = ["save v(rfout)"]
        for i in range(len(pairs))[k::SESSIONS]:
            b, f = pairs[i]
            lines += [*setting(corner.vdd, b, f), "tran 2p 11n 0 2p", f"write kick{i}.raw v(rfout)"]
        decks[f"kick_{k}"] = deck("kick at code pairs", corner.header_path, board(source=source), "\n".join(lines),
                                  solver="klu")
    run_sessions(decks, corner.dir)
    ratios = []
    for i in range(len(pairs)):
        plots = rawfile.read_raw(corner.dir / f"kick{i}.raw")
        t, v = rawfile.vector(plots, "time").real, rawfile.vector(plots, "v(rfout)").real
        first, last = swing(t, v, EDGE, EDGE + 2e-9), swing(t, v, EDGE + 8e-9, EDGE + 10e-9)
        if first <= 0:
            raise BenchError(f"no response to the edge at pair {pairs[i]}")
        ratios.append(last / first)
    return {"ring_ratio": float(sparams.worst(np.array(ratios), "max")), "tb_code": tb, "tf_code": tf}


if __name__ == "__main__":
    main(body)
