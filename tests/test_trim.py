"""Production trim rules: nearest code, ties, repeated values, NaN, missing codes."""

import math

import pytest

from wisla.errors import TrimError
from wisla.trim import TRIM_TEMP, TRIM_VDD, bias_code, freq_code, trim_header


def currents(step=0.25e-3, start=5.0e-3):
    """A monotonic core-current sweep over bias codes 0..15."""
    return {code: start + step * code for code in range(16)}


def test_nearest_bias_code():
    assert bias_code(currents(), 6.3e-3) == 5          # 6.25 mA
    assert bias_code(currents(), 1e-3) == 0
    assert bias_code(currents(), 1.0) == 15


def test_tie_goes_to_lower_code():
    sweep = {code: float(code) for code in range(16)}
    assert bias_code(sweep, 6.5) == 6
    peaks = {code: 5.0e9 + 0.25e9 * code for code in range(8)}   # 5.5 GHz sits on code 2
    assert freq_code(peaks) == 2
    peaks = {code: 5.25e9 + 0.5e9 * code for code in range(8)}   # 5.25 and 5.75 GHz tie
    assert freq_code(peaks) == 0


def test_repeated_value_raises():
    sweep = currents()
    sweep[9] = sweep[8]
    with pytest.raises(TrimError, match="codes 8 and 9 are bit-identical"):
        bias_code(sweep, 6e-3)
    peaks = {code: 5.0e9 + 0.1e9 * code for code in range(8)}
    peaks[7] = peaks[2]
    with pytest.raises(TrimError, match="bit-identical"):
        freq_code(peaks)


def test_nan_raises():
    sweep = currents()
    sweep[3] = math.nan
    with pytest.raises(TrimError, match="code 3 is not finite"):
        bias_code(sweep, 6e-3)
    with pytest.raises(TrimError, match="target"):
        bias_code(currents(), math.nan)


def test_missing_or_unknown_code_raises():
    sweep = currents()
    del sweep[15]
    with pytest.raises(TrimError, match=r"missing \[15\]"):
        bias_code(sweep, 6e-3)
    peaks = {code: 5.0e9 + 0.1e9 * code for code in range(9)}
    with pytest.raises(TrimError, match=r"unknown codes \[8\]"):
        freq_code(peaks)


HEADER = """* slow_cold
.lib models.lib mos_ss
.option seed=1
.temp -40
.param vdd=1.08
"""


def test_trim_header_sets_trim_conditions():
    assert (TRIM_TEMP, TRIM_VDD) == (27, 1.2)
    text = trim_header(HEADER)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert "-40" not in text and "1.08" not in text
    assert ".lib models.lib mos_ss" in text and ".option seed=1" in text


@pytest.mark.parametrize("drop", [".temp -40\n", ".param vdd=1.08\n"])
def test_trim_header_missing_line_raises(drop):
    with pytest.raises(TrimError, match="one '.temp' line"):
        trim_header(HEADER.replace(drop, ""))
