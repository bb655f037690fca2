"""The benches' solver choice, sessions side by side and the operating-point agreement between sessions."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fixture  # noqa: E402
from fixture import BenchError  # noqa: E402

# A divider and a diode: one nonlinear element, so that the operating point is a Newton solution.
CIRCUIT = """v1 top 0 dc 2
r1 top mid 1k
r2 mid 0 3k
d1 mid dk dmod
r3 dk 0 10k
.model dmod d is=1e-14
"""


def session(solver, control):
    """A deck as fixture.deck builds it, with the circuit above in place of the Wisla board."""
    lines = ["* session test", CIRCUIT, ".control", "set num_threads=1", "set filetype=binary",
             *(fixture.SOLVERS[solver] if solver else []), control, ".endc", ".end", ""]
    return "\n".join(lines)


def test_deck_puts_the_solver_lines_in_the_control_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    text = fixture.deck("t", tmp_path / "header.spice", "* board", "op", netlist=netlist, top=[], solver="klu")
    control = text.split(".control", 1)[1]
    assert control.index("option klu") < control.index("option noopiter") < control.index("\nop\n")
    plain = fixture.deck("t", tmp_path / "header.spice", "* board", "op", netlist=netlist, top=[])
    assert "option" not in plain
    with pytest.raises(BenchError, match="unknown solver"):
        fixture.deck("t", tmp_path / "header.spice", "* board", "op", netlist=netlist, top=[], solver="umfpack")


def test_solver_check_reads_the_log():
    klu = session("klu", "op")
    fixture.check_solver(klu, "Using KLU as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n", "s")
    with pytest.raises(BenchError, match="names .*SPARSE"):
        fixture.check_solver(klu, "Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n", "s")
    with pytest.raises(BenchError, match="no solver"):
        fixture.check_solver(klu, "no analysis ran\n", "s")
    fixture.check_solver(session(None, "op"), "anything\n", "s")   # no choice, nothing to check


def test_sessions_run_side_by_side_on_their_solvers_and_agree(tmp_path):
    control = "op\nwrite op_{0}.raw all\necho icore 0 $&i(v1) >> @VALUES@"
    values = fixture.run_sessions({"a": session("klu", control.format("a")),
                                   "b": session("sparse", control.format("b"))}, tmp_path, workers=2)
    assert set(values) == {"a", "b"}
    assert "Using KLU" in (tmp_path / "a.log").read_text()
    assert "Using SPARSE 1.3" in (tmp_path / "b.log").read_text()
    ia, ib = fixture.op_values(values["a"], "icore")[0], fixture.op_values(values["b"], "icore")[0]
    assert ia == pytest.approx(ib, rel=1e-6) and ia < 0
    assert fixture.check_same_op(tmp_path / "op_a.raw", tmp_path / "op_b.raw") <= 1.0


def test_a_failing_session_fails_the_lot(tmp_path):
    decks = {"good": session("klu", "op"), "bad": session("klu", "op\nprint v(nowhere)")}
    with pytest.raises(Exception, match="not available"):
        fixture.run_sessions(decks, tmp_path)


def test_operating_points_that_differ_fail(tmp_path):
    for name, v2 in (("a", 2.0), ("b", 2.0), ("c", 2.001)):
        text = session("sparse", f"alter v1 dc = {v2}\nop\nwrite op_{name}.raw all")
        fixture.run(text, tmp_path, name)
    assert fixture.check_same_op(tmp_path / "op_a.raw", tmp_path / "op_b.raw") == 0.0
    with pytest.raises(BenchError, match="operating points .* differ: "):
        fixture.check_same_op(tmp_path / "op_a.raw", tmp_path / "op_c.raw")


def test_operating_points_of_other_circuits_fail(tmp_path):
    fixture.run(session("sparse", "op\nwrite op_a.raw all"), tmp_path, "a")
    fixture.run(session("sparse", "op\nwrite op_b.raw v(mid)"), tmp_path, "b")
    with pytest.raises(BenchError, match="different vectors"):
        fixture.check_same_op(tmp_path / "op_a.raw", tmp_path / "op_b.raw")
    fixture.run(session("sparse", "ac lin 3 1 3\nwrite ac.raw all"), tmp_path, "c")
    with pytest.raises(BenchError, match="not one real operating point"):
        fixture.check_same_op(tmp_path / "op_a.raw", tmp_path / "ac.raw")


# A code sweep kept in the session: each code puts v1 at a level across 1 ohm, so that the current
# is the level itself, exactly.
SWEEP_CIRCUIT = "v1 top 0 dc 0\nr1 top 0 1\n"


def sweep_deck(levels, target):
    """A deck that sweeps codes 0..n-1 (v1 at levels[code]), keeps the nearest to target, then puts
    v1 at the kept code's level and records its current as 'at_kept 0'."""
    lines = [*fixture.nearest_start()]
    for code, level in enumerate(levels):
        lines += [f"alter v1 dc = {level!r}", "op", "let i1 = -i(v1)", *fixture.record_exact("swept", code, "i1"),
                  *fixture.keep_nearest(code, "i1", target)]
    lines += [fixture.record_kept("kept"),
              *fixture.at_kept_code(range(len(levels)), lambda code: [f"alter v1 dc = {levels[code]!r}"]),
              "op", "let i1 = -i(v1)", fixture.record("at_kept", 0, "i1")]
    return "\n".join(["* sweep test", SWEEP_CIRCUIT, ".control", "set num_threads=1",
                      *fixture.SOLVERS["klu"], *lines, ".endc", ".end", ""])


def nearest(values, target):
    return min(values, key=lambda code: (abs(values[code] - target), code))


@pytest.mark.parametrize("levels, target, expected", [
    ((0.1, 0.2, 0.35, 0.5, 0.6), 0.33, 2),      # rising
    ((0.6, 0.5, 0.35, 0.2, 0.1), 0.33, 2),      # the same levels falling
    ((0.1, 0.2, 0.35, 0.5, 0.6), 0.58, 4),      # nearest at the end
    ((0.6, 0.5, 0.35, 0.2, 0.1), 0.58, 0),      # ... and at the start
    ((0.25, 0.75, 0.5), 0.5, 2),                # exact
])
def test_the_session_keeps_the_nearest_code(tmp_path, levels, target, expected):
    text = fixture.run(sweep_deck(levels, target), tmp_path, "sweep")
    swept = fixture.exact_values(text, "swept")
    assert swept == pytest.approx({code: level for code, level in enumerate(levels)}, rel=1e-15)
    kept = fixture.op_values(text, "kept")[0]
    assert kept == expected == nearest(swept, target)
    assert fixture.op_values(text, "at_kept")[0] == pytest.approx(levels[expected], rel=1e-6)


def test_a_tie_keeps_the_lower_code_in_either_order(tmp_path):
    for levels in ((0.25, 0.75), (0.75, 0.25)):
        text = fixture.run(sweep_deck(levels, 0.5), tmp_path, "tie")
        assert fixture.op_values(text, "kept")[0] == 0
        assert fixture.op_values(text, "at_kept")[0] == pytest.approx(levels[0])
    # two codes 0.25 from the target: the lower one, as trim.bias_code rules
    text = fixture.run(sweep_deck((0.9, 0.25, 0.75), 0.5), tmp_path, "tie2")
    assert fixture.op_values(text, "kept")[0] == 1 == nearest(fixture.exact_values(text, "swept"), 0.5)


def test_no_code_kept_runs_nothing_at_it(tmp_path):
    text = fixture.run(sweep_deck((0.1, 0.2), 1e301), tmp_path, "none")
    assert fixture.op_values(text, "kept")[0] == -1
    assert fixture.op_values(text, "at_kept")[0] == pytest.approx(0.2)   # still at the last code's level


def test_exact_values_keep_every_figure_and_fail_on_garbage(tmp_path):
    text = fixture.run(sweep_deck((1 / 3, 2 / 3), 0.0), tmp_path, "digits")
    assert fixture.exact_values(text, "swept")[0] == pytest.approx(1 / 3, rel=1e-14)
    assert fixture.op_values(text, "kept")[0] == 0
    with pytest.raises(BenchError, match="unreadable"):
        fixture.exact_values("swept_0 = \n", "swept")
    with pytest.raises(BenchError, match="unreadable"):
        fixture.exact_values("swept_0 = 1.2.3e-3\n", "swept")
    with pytest.raises(BenchError, match="unreadable"):
        fixture.exact_values("swept_x = 1e-3\n", "swept")
    with pytest.raises(BenchError, match="printed twice"):
        fixture.exact_values("swept_0 = 1e-3\nswept_0 = 2e-3\n", "swept")
    assert fixture.exact_values("other_0 = 1e-3\n", "swept") == {}
