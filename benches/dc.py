"""dc bench: bias trim at the production condition, then the operating point at the corner.

One ngspice session is one sample (one mismatch draw, never reloaded: codes and supplies are
changed in place by `alter`, the temperature by `option temp`): it reads the core current for
tb = 0..15 at the production condition (27 C, 1.2 V, the corner's process and passives) and keeps
the code nearest 3.0 mA itself (fixture.keep_nearest, ties to the lower code); then the operating
point at the corner's own temperature and supply for that code and for the untrimmed tb = 8; then
code 0 at the production condition once more, which must repeat its first current to 1e-5 (a
second draw or a second state would move it by far more). Python picks the code again from the
sixteen currents (trim.bias_code, on the values printed to 16 figures) and fails unless it is the
session's. The session runs on KLU and goes straight to gmin stepping (fixture.SOLVERS).
Figures: icore_error_pct, p_mw (vdd and vdd_rf, reference current included), m1_vds_v (d1 to s1),
tb_code, and beside them the untrimmed ones at tb = 8.
"""
from fixture import (DEFAULT_TB, DEFAULT_TF, ICORE_TARGET, BenchError, at_kept_code, board, deck, exact_values,
                     keep_nearest, main, nearest_start, op_values, record, record_exact, record_kept, run, setting)
from wisla import trim

TRIMMED, UNTRIMMED = 0, 1   # the keys of the corner's two operating points in the values file


def corner_op(key):
    """Control lines: an operating point and its three figures, recorded under key."""
    return ["op", "let icore = -i(vdd_rf)", "let p = -v(vdd)*(i(vdd) + i(vdd_rf))",
            "let vds1 = v(xdut.d1) - v(xdut.s1)",
            record("icore", key, "icore"), record("power", key, "p"), record("vds1", key, "vds1")]


def body(corner):
    lines = [f"option temp = {trim.TRIM_TEMP}", *nearest_start()]
    for code in trim.BIAS_CODES:
        lines += [*setting(trim.TRIM_VDD, code, DEFAULT_TF), "op", "let icore = -i(vdd_rf)",
                  *record_exact("trim_icore", code, "icore"), *keep_nearest(code, "icore", ICORE_TARGET)]
    lines += [record_kept("kept"), f"option temp = {corner.temp}",
              *at_kept_code(trim.BIAS_CODES, lambda code: setting(corner.vdd, code, DEFAULT_TF)), *corner_op(TRIMMED),
              *setting(corner.vdd, DEFAULT_TB, DEFAULT_TF), *corner_op(UNTRIMMED),
              f"option temp = {trim.TRIM_TEMP}", *setting(trim.TRIM_VDD, 0, DEFAULT_TF), "op",
              "let icore = -i(vdd_rf)", *record_exact("again_icore", 0, "icore")]
    log = run(deck("bias trim and dc figures, one sample", corner.header_path, board(), "\n".join(lines),
                   solver="klu"), corner.dir, "dc")
    trimmed = exact_values(log, "trim_icore")
    tb = trim.bias_code(trimmed, ICORE_TARGET)
    kept = op_values(log, "kept").get(0)
    if kept != tb:
        raise BenchError(f"the session kept code {kept}, the trim's rule on its currents gives {tb}")
    again = exact_values(log, "again_icore").get(0)
    if again is None or abs(again - trimmed[0]) > 1e-5 * abs(trimmed[0]):
        raise BenchError(f"code 0 at the production condition gave {trimmed.get(0)} A and then {again} A: "
                         "the operating point did not come back to the same state")
    icore, power, vds1 = op_values(log, "icore"), op_values(log, "power"), op_values(log, "vds1")
    if any(sorted(values) != [TRIMMED, UNTRIMMED] for values in (icore, power, vds1)):
        raise BenchError("the corner's operating points did not give every figure at both codes")
    error = lambda key: 100 * (icore[key] - ICORE_TARGET) / ICORE_TARGET  # noqa: E731
    return {
        "icore_error_pct": error(TRIMMED),
        "p_mw": power[TRIMMED] * 1e3,
        "m1_vds_v": vds1[TRIMMED],
        "tb_code": tb,
        "icore_ma": icore[TRIMMED] * 1e3,
        "icore_trim_condition_ma": trimmed[tb] * 1e3,
        "icore_error_untrimmed_pct": error(UNTRIMMED),
        "p_untrimmed_mw": power[UNTRIMMED] * 1e3,
        "m1_vds_untrimmed_v": vds1[UNTRIMMED],
    }


if __name__ == "__main__":
    main(body)
