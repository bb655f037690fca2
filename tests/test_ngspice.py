"""Running ngspice: values printed, and every failure raising SimulationError."""

import pytest

from wisla import ngspice
from wisla.errors import SimulationError

DIVIDER = """* divider
.control
set num_threads=1
op
print v(mid)
let ratio = v(mid)/v(top)
print ratio
echo "half = 0.5"
{extra}
.endc
v1 top 0 dc 2
r1 top mid 1k
r2 mid 0 3k
.end
"""


def test_run_writes_deck_and_log_and_reads_values(tmp_path):
    log = ngspice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert (tmp_path / "divider.sp").exists() and (tmp_path / "divider.log").exists()
    values = ngspice.measures(log)
    assert values["v(mid)"] == pytest.approx(1.5)
    assert values["ratio"] == pytest.approx(0.75)
    assert values["half"] == 0.5
    assert ngspice.measure(log, "RATIO") == pytest.approx(0.75)
    with pytest.raises(SimulationError, match="no value 'gain'"):
        ngspice.measure(log, "gain")


def test_meas_lines_and_complex_values():
    log = ("vmax                =  2.660090e-01 at=  1.000000e+09\n"
           "vmax = 2.660090012e-01\n"
           "z = 7.858308e-07,6.268292e-04\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    values = ngspice.measures(log)
    assert values == {"vmax": pytest.approx(0.266009), "z": 7.858308e-07 + 6.268292e-04j}


def test_a_name_printed_twice_with_different_values_raises():
    with pytest.raises(SimulationError, match="printed twice"):
        ngspice.measures("icore = 1.0e-3\nicore = 1.1e-3\n")
    with pytest.raises(SimulationError, match="non-finite"):
        ngspice.measures("icore = nan\n")


@pytest.mark.parametrize("extra, pattern", [
    ("print v(nowhere)", "not available"),
    ("meas op never when v(mid)=7", "failed"),
    ("write out.raw v(absent)", "rror"),
    ("source missing_file.cir", "rror"),
])
def test_error_lines_raise(tmp_path, extra, pattern):
    with pytest.raises(SimulationError, match=pattern):
        ngspice.run(DIVIDER.format(extra=extra), tmp_path, "broken")


def test_analysis_failure_raises(tmp_path):
    deck = ("* two sources fight over one node\n.control\nset num_threads=1\nop\n.endc\n"
            "v1 a 0 dc 1\nv2 a 0 dc 2\n.end\n")
    with pytest.raises(SimulationError, match="status 1|rror"):
        ngspice.run(deck, tmp_path, "singular")


def test_time_out_stops_ngspice(tmp_path):
    deck = ("* long transient\n.control\nset num_threads=1\ntran 1p 1m\n.endc\n"
            "v1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    with pytest.raises(SimulationError, match="still running after 1 s"):
        ngspice.run(deck, tmp_path, "slow", timeout_s=1)


@pytest.mark.parametrize("word, value", [("3.3n", 3.3e-9), ("0.83", 0.83), ("10MEG", 1e7), ("1.5k", 1.5e3),
                                         ("3e-3", 3e-3), (".5", 0.5), ("20fF", 20e-15), ("2a", 2e-18),
                                         ("12.3ohm", 12.3), ("-4m", -4e-3)])
def test_spice_number_reads_its_scale(word, value):
    assert ngspice.spice_number(word) == pytest.approx(value, rel=1e-12)


def test_spice_number_takes_only_the_units_named():
    assert ngspice.spice_number("1.5kohms", units=("", "ohm", "ohms")) == pytest.approx(1.5e3)
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.spice_number("5x", units=("", "ohm", "ohms"))


@pytest.mark.parametrize("word", ["", "x", "1.2.3", "k5", "1..2", "nan"])
def test_garbled_spice_numbers_fail(word):
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.spice_number(word)
