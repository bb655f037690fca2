"""iip3 bench: production trim, then a two-tone transient at 5.49 and 5.51 GHz, FFT.

Each tone's available power is -30 dBm, then -25 dBm, from a 50 ohm source; the run starts from
the operating point and the spectrum is taken over 100 ns (549 and 551 periods of the tones, two
of their 20 MHz difference) after 5 ns of settling. IIP3 = Pin + (P_tone - P_IM3)/2 with the
output tone and IM3 powers averaged over the two sides. Figures: iip3_dbm (at -30 dBm per tone),
iip3_m25_dbm (at -25 dBm), the output tone and IM3 levels, and im3_slope_db_per_db between the
two levels (3 for a clean cubic). Every session runs on KLU and goes straight to gmin stepping for
its operating point (fixture.SOLVERS).
"""
import concurrent.futures

import numpy as np

from fixture import available_amplitude, board, deck, main, run, trim_codes
from wisla import iip3, rawfile

F1, F2 = 5.49e9, 5.51e9
LEVELS = (-30.0, -25.0)


def two_tone(corner, tb, tf, p_dbm, name):
    amplitude = available_amplitude(p_dbm)
    source = "\n".join([f"Vs1 p1 pm 0 sin(0 {amplitude:.6g} {F1:g})", f"Vs1b pm 0 0 sin(0 {amplitude:.6g} {F2:g})"])
    control = "\n".join(["save v(rfout)", "tran 2p 106n 5n 2p", f"write {name}.raw v(rfout)"])
    run(deck(f"two-tone at {p_dbm} dBm a tone", corner.header_path, board(tb=tb, tf=tf, source=source), control,
             solver="klu"), corner.dir, name, timeout_s=2400)  # 53,000 steps of 11 to 21 ms: 10 to 19 min, R and C
    plots = rawfile.read_raw(corner.dir / f"{name}.raw")
    t, v = rawfile.vector(plots, "time").real, rawfile.vector(plots, "v(rfout)").real
    return iip3.two_tone(t, v, F1, F2)


def body(corner):
    tb, tf = trim_codes(corner)
    figures, im3_levels = {"tb_code": tb, "tf_code": tf}, []
    # the two levels are separate ngspice runs (one thread each, own files), run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LEVELS)) as pool:
        runs = {p_dbm: pool.submit(two_tone, corner, tb, tf, p_dbm, f"two_tone_{abs(int(p_dbm))}") for p_dbm in LEVELS}
        results = {p_dbm: job.result() for p_dbm, job in runs.items()}
    for p_dbm in LEVELS:
        tones = results[p_dbm]
        p_fund = np.mean([iip3.dbm(tones.fund_lo), iip3.dbm(tones.fund_hi)])
        p_im3 = np.mean([iip3.dbm(tones.im3_lo), iip3.dbm(tones.im3_hi)])
        label = "" if p_dbm == LEVELS[0] else "_m25"
        figures[f"iip3{label}_dbm"] = float(iip3.iip3_dbm(p_dbm, p_fund, p_im3))
        figures[f"p_tone{label}_dbm"] = float(p_fund)
        figures[f"p_im3{label}_dbm"] = float(p_im3)
        im3_levels.append(p_im3)
    figures["im3_slope_db_per_db"] = float((im3_levels[1] - im3_levels[0]) / (LEVELS[1] - LEVELS[0]))
    return figures


if __name__ == "__main__":
    main(body)
