"""dc bench: bias trim at the production condition, then the operating point at the corner.

One ngspice session is one sample (one mismatch draw, never reloaded: codes and supplies are
changed in place by `alter`, the temperature by `option temp`): it reads the core current for
tb = 0..15 at the production condition (27 C, 1.2 V, the corner's process and passives), then the
operating point for every code at the corner's own temperature and supply, then code 0 at the
production condition once more, which must repeat its first current to 1e-5 (the values are
printed to six digits; a second draw or a second state would move it by far more).
The trim picks the code nearest 3.0 mA from the first pass; the figures are that code's at the
corner. Figures: icore_error_pct, p_mw (vdd and vdd_rf, reference current included), m1_vds_v
(d1 to s1), tb_code, and beside them the untrimmed ones at tb = 8.
"""
from fixture import (DEFAULT_TB, DEFAULT_TF, ICORE_TARGET, BenchError, board, deck, icore_at, main, op_values, record,
                     run, setting)
from wisla import trim


def body(corner):
    lines = [f"option temp = {trim.TRIM_TEMP}"]
    for code in range(16):
        lines += icore_at(trim.TRIM_VDD, code, DEFAULT_TF, "trim_icore", code)
    lines += [f"option temp = {corner.temp}"]
    for code in range(16):
        lines += [*setting(corner.vdd, code, DEFAULT_TF), "op", "let icore = -i(vdd_rf)",
                  "let p = -v(vdd)*(i(vdd) + i(vdd_rf))", "let vds1 = v(xdut.d1) - v(xdut.s1)",
                  record("icore", code, "icore"), record("power", code, "p"), record("vds1", code, "vds1")]
    lines += [f"option temp = {trim.TRIM_TEMP}", *icore_at(trim.TRIM_VDD, 0, DEFAULT_TF, "again", 0)]
    log = run(deck("bias trim and dc figures, one sample", corner.header_path, board(), "\n".join(lines)),
              corner.dir, "dc")
    trimmed = op_values(log, "trim_icore")
    icore, power, vds1 = op_values(log, "icore"), op_values(log, "power"), op_values(log, "vds1")
    again = op_values(log, "again").get(0)
    if again is None or abs(again - trimmed[0]) > 1e-5 * abs(trimmed[0]):
        raise BenchError(f"code 0 at the production condition gave {trimmed.get(0)} A and then {again} A: "
                         "the operating point did not come back to the same state")
    tb = trim.bias_code(trimmed, ICORE_TARGET)
    error = lambda code: 100 * (icore[code] - ICORE_TARGET) / ICORE_TARGET  # noqa: E731
    return {
        "icore_error_pct": error(tb),
        "p_mw": power[tb] * 1e3,
        "m1_vds_v": vds1[tb],
        "tb_code": tb,
        "icore_ma": icore[tb] * 1e3,
        "icore_trim_condition_ma": trimmed[tb] * 1e3,
        "icore_error_untrimmed_pct": error(DEFAULT_TB),
        "p_untrimmed_mw": power[DEFAULT_TB] * 1e3,
        "m1_vds_untrimmed_v": vds1[DEFAULT_TB],
    }


if __name__ == "__main__":
    main(body)
