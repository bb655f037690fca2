"""Production trim: choosing the bias and frequency codes, and the trim conditions."""

import math
import re

from .errors import TrimError

BIAS_CODES = range(16)
FREQ_CODES = range(8)

# Production trims at 27 C and 1.2 V with the corner's process and passives;
# the codes found there are then held at the corner's own temperature and supply.
TRIM_TEMP = 27
TRIM_VDD = 1.2


def bias_code(currents, target):
    """The bias code (0..15) whose core current is nearest target; ties go to
    the lower code."""
    return _nearest_code(currents, target, BIAS_CODES, "core current")


def freq_code(peaks, f0=5.5e9):
    """The frequency code (0..7) whose S21 peak is nearest f0; ties go to the
    lower code."""
    return _nearest_code(peaks, f0, FREQ_CODES, "S21 peak frequency")


def _nearest_code(values, target, codes, what):
    """The code whose value is nearest target, ties to the lower code.

    Every code must be there with a finite value, and no two codes may carry
    bit-identical values: that is the mark of a failed operating point
    repeating the last value.
    """
    if not math.isfinite(target):
        raise TrimError(f"{what} target is not finite ({target!r})")
    missing = sorted(set(codes) - set(values))
    extra = sorted(set(values) - set(codes))
    if missing or extra:
        raise TrimError(f"{what} sweep: codes missing {missing}, unknown codes {extra}")
    seen = {}
    for code in codes:
        value = float(values[code])
        if not math.isfinite(value):
            raise TrimError(f"{what} of code {code} is not finite ({value!r})")
        bits = value.hex()
        if bits in seen:
            raise TrimError(f"{what} of codes {seen[bits]} and {code} are bit-identical "
                            f"({value!r}): a failed simulation repeating a value")
        seen[bits] = code
    return min(codes, key=lambda code: (abs(float(values[code]) - target), code))


def trim_header(header_text):
    """The corner header with its `.temp` line set to TRIM_TEMP and its
    `.param vdd=` value set to TRIM_VDD; raise TrimError if either is missing
    or given twice."""
    text, n_temp = re.subn(r"(?im)^([ \t]*\.temp[ \t]+)\S+", rf"\g<1>{TRIM_TEMP:g}",
                           header_text)
    text, n_vdd = re.subn(r"(?im)^([ \t]*\.param\b[^\n]*?\bvdd[ \t]*=[ \t]*)[^\s]+",
                          rf"\g<1>{TRIM_VDD:g}", text)
    if n_temp != 1 or n_vdd != 1:
        raise TrimError(f"corner header must hold one '.temp' line and one "
                        f"'.param vdd=' line; it holds {n_temp} and {n_vdd}")
    return text
