"""startup bench: power-up and a reference step, on transistors at the corner (codes tb = 8, tf = 3).

The bias holds two loops: the replica's diode connection (vb1 through M1's and M2's copies) and
the vcas shunt (the shunt NMOS and its diode-connected level shift). Neither has a state without
current that the bench reference cannot leave, but both are shown here rather than argued:
  1. vdd and vdd_rf ramp from 0 to the corner's supply in 1 us; the reference current arrives
     only at 2 us (100 ns edge), the order in which an SoC may bring them up;
  2. at 6 us the reference steps up by 5 % (10 ns edge), a small-signal kick to both loops.
Figures (the core current is the vdd_rf pin's current):
  startup_settle_us       from the reference's arrival until the core current stays within 1 %
                          of its value at 5.9 us (an error if it has not by then)
  startup_final_error_pct that value against a plain operating point with the supplies at DC:
                          the circuit came up in the state the operating point finds
  startup_peak_ratio      the largest core current after the reference arrives over the final one
  step_overshoot          the core current's overshoot after the 5 % step, over the step
  step_settle_ns          until the core current stays within a tenth of the step of its end value
Both sessions (startup_op, startup) run on KLU and go straight to gmin stepping (fixture.SOLVERS).
"""
from fixture import BenchError, board, deck, main, op_values, record, run
from wisla import rawfile, settle

T_REF, T_STEP, T_END = 2e-6, 6e-6, 9e-6


def powered_board():
    text = board()
    lines = {"Vdd vdd 0 {vdd}": "Vdd vdd 0 pwl(0 0 0.1u 0 1.1u {vdd})",
             "Vdd_rf vdd_rf 0 {vdd}": "Vdd_rf vdd_rf 0 pwl(0 0 0.1u 0 1.1u {vdd})",
             "Iref vdd iref 50u": "Iref vdd iref pwl(0 0 2u 0 2.1u 50u 6u 50u 6.01u 52.5u)"}
    for old, new in lines.items():
        if old not in text:
            raise BenchError(f"the board has no line {old!r}")
        text = text.replace(old, new)
    return text


def body(corner):
    values = run(deck("operating point with the supplies at DC", corner.header_path, board(),
                      "\n".join(["op", "let icore = -i(vdd_rf)", record("op_icore", 0, "icore")]), solver="klu"),
                 corner.dir, "startup_op")
    i_op = op_values(values, "op_icore").get(0)
    if i_op is None or i_op <= 0:
        raise BenchError(f"the operating point gave no core current ({i_op})")
    run(deck("power-up and a reference step", corner.header_path, powered_board(),
             "\n".join(["save i(vdd_rf)", f"tran 1n {T_END:g} 0 2n", "write startup.raw i(vdd_rf)"]), solver="klu"),
        corner.dir, "startup")
    plots = rawfile.read_raw(corner.dir / "startup.raw")
    t, icore = rawfile.vector(plots, "time").real, -rawfile.vector(plots, "i(vdd_rf)").real
    before = float(icore[t <= T_STEP - 10e-9][-1])
    after = float(icore[-1])
    step = after - before
    if step <= 0:
        raise BenchError(f"the core current did not rise with the reference ({before} A then {after} A)")
    window = (t >= T_REF) & (t <= T_STEP - 10e-9)
    return {
        "startup_settle_us": settle.settle_time(t, icore, T_REF, T_STEP - 10e-9, before, 0.01) * 1e6,
        "startup_final_error_pct": 100 * (before - i_op) / i_op,
        "startup_peak_ratio": float(icore[window].max() / before),
        "step_overshoot": settle.overshoot(t, icore, T_STEP, T_END, before, after),
        "step_settle_ns": settle.settle_time(t, icore, T_STEP, T_END, after, 0.1 * step / after) * 1e9,
        "step_pct": 100 * step / before,
    }


if __name__ == "__main__":
    main(body)
