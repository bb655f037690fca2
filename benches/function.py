"""function bench: the whole circuit after trim amplifies a -40 dBm 5.5 GHz tone.

Transient from the operating point, 50 ohm in and out; every analog block is transistors and the
trim pins are driven from CMOS levels through 1 kohm. The tone's amplitude at rfout is fitted over
22 periods (6 to 10 ns); gain_db is the output power into 50 ohm over the source's available
power. Also printed: the trimmed codes and the output amplitude. Every session runs on KLU and
goes straight to gmin stepping for its operating point (fixture.SOLVERS).
"""
from fixture import F0, available_amplitude, board, deck, main, run, trim_codes
from wisla import iip3, rawfile, tone

P_IN_DBM = -40.0


def body(corner):
    tb, tf = trim_codes(corner)
    amplitude = available_amplitude(P_IN_DBM)
    source = f"Vs1 p1 0 sin(0 {amplitude:.6g} {F0:g})"
    control = "\n".join(["save v(rfout)", "tran 2p 10n 0 2p", "write tone.raw v(rfout)"])
    run(deck("function: a -40 dBm tone", corner.header_path, board(tb=tb, tf=tf, source=source), control,
             solver="klu"), corner.dir, "function_tone")
    plots = rawfile.read_raw(corner.dir / "tone.raw")
    t, v = rawfile.vector(plots, "time").real, rawfile.vector(plots, "v(rfout)").real
    out = tone.amplitude(t, v, F0, 6e-9, 10e-9)
    return {
        "gain_db": float(iip3.dbm(out) - P_IN_DBM),
        "vout_mv": float(out * 1e3),
        "tb_code": tb,
        "tf_code": tf,
    }


if __name__ == "__main__":
    main(body)
