"""core_dc bench: the untrimmed core current of the drawn core, against its 3.0 mA target.

One operating point at the corner's temperature and supply, with the trim pins at the untrimmed
codes (tb = 8, tf = 3), on the netlist that signoff supplies (the extracted wisla_core in the
analog configuration), inside the top level and the board of fixture.py. The DAC spans -20% to
+20% of its middle, so an untrimmed error inside that range is within the trim's reach.
Figures: icore_untrimmed_error_pct and icore_untrimmed_ma; the replica's M2 copy's least margin
(Vds - Vdsat of its finger nearest triode, the PSP model's own vds and vdss) with its Vds and Vdsat,
m2copy_margin_untrimmed_v, m2copy_vds_untrimmed_v and m2copy_vdsat_untrimmed_v, as the dc bench
reads them (dc.replica_fingers).
"""
from dc import finger_lines, least_margin, replica_fingers
from fixture import DEFAULT_TB, DEFAULT_TF, ICORE_TARGET, BenchError, board, deck, main, op_values, record, run


def body(corner):
    fingers, _ = replica_fingers(corner.netlist.read_text())
    copy = {"copy": fingers["copy"]}
    control = "\n".join(["op", "let icore = -i(vdd_rf)", record("icore", DEFAULT_TB, "icore"),
                         *finger_lines(copy, DEFAULT_TB)])
    text = deck("untrimmed core current, one operating point", corner.header_path,
                board(tb=DEFAULT_TB, tf=DEFAULT_TF), control)
    log = run(text, corner.dir, "core_dc")
    icore = op_values(log, "icore").get(DEFAULT_TB)
    if icore is None:
        raise BenchError("the operating point printed no core current")
    vds, vdsat = least_margin(log, copy, "copy", DEFAULT_TB)
    return {
        "icore_untrimmed_error_pct": 100 * (icore - ICORE_TARGET) / ICORE_TARGET,
        "icore_untrimmed_ma": icore * 1e3,
        "m2copy_margin_untrimmed_v": vds - vdsat,
        "m2copy_vds_untrimmed_v": vds,
        "m2copy_vdsat_untrimmed_v": vdsat,
    }


if __name__ == "__main__":
    main(body)
