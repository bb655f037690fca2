"""Running ngspice in batch mode and reading the values its deck printed."""

import re
import subprocess
from pathlib import Path

from .errors import SimulationError

# Lines by which ngspice reports a failure, often while still exiting with
# status 0; a vector that "is not available" is a print or let of a name the
# simulation does not have, which ngspice reports only as a warning.
ERROR_PATTERNS = re.compile(
    r"\bError\b|\bERROR\b|error:|Timestep too small|simulation\(s\) aborted"
    r"|no such vector|Unable to open|failed!|=\s*failed\b|is not available")

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_MEASURE = re.compile(
    rf"^\s*([A-Za-z_][\w.#()\[\]]*)\s*=\s*({_NUMBER})(?:\s*,\s*({_NUMBER}))?(?=\s|$)",
    re.IGNORECASE)

# Two printings of one name (a .meas line, then `print` of it) agree to this.
_REPEAT_RTOL = 1e-5

# A netlist's number: mantissa, ngspice's scale suffix, then the letters that ngspice skips (a unit).
_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
_SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(\w*)", re.IGNORECASE)


def spice_number(word, units=None):
    """A number as a netlist writes it (4.2, 1.5k, 3e-3, 10meg, 5.5n). What follows the scale is
    skipped, as ngspice skips it, unless UNITS names the only tails allowed (("", "ohm", "ohms") for
    a resistor's value). Raises SimulationError with 'not a number' otherwise."""
    found = _SPICE_NUMBER.fullmatch(word)
    if not found or (units is not None and found[3].lower() not in units):
        raise SimulationError(f"not a number: {word!r}")
    return float(found[1]) * _SCALE[(found[2] or "").lower()]


def run(deck_text, folder, name, timeout_s=600):
    """Write folder/name.sp, run `ngspice -b` on it in folder, return its log.

    The environment passes through (SPICE_USERINIT_DIR, ...). The log is also
    kept as folder/name.log. Raises SimulationError on a non-zero exit, on a
    log line matching ERROR_PATTERNS, or when timeout_s passes. ngspice stays in
    the bench's process group (it starts no children of its own), so that a
    sign-off time-out that ends the bench's group ends its simulations too
    (in a session of their own they ran on for an hour after one).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    try:
        out, _ = proc.communicate(timeout=timeout_s)
    except subprocess.TimeoutExpired:
        proc.kill()
        out, _ = proc.communicate()
        log_path.write_bytes(out)
        raise SimulationError(f"{deck}: ngspice still running after {timeout_s} s; "
                              f"stopped (log {log_path})") from None
    log = out.decode("utf-8", errors="replace")
    log_path.write_text(log)
    if proc.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with status {proc.returncode}"
                              f"{_excerpt(log)} (log {log_path})")
    bad = [line.strip() for line in log.splitlines() if ERROR_PATTERNS.search(line)]
    if bad:
        raise SimulationError(f"{deck}: ngspice reported {len(bad)} error line(s): "
                              + " | ".join(bad[:5]) + f" (log {log_path})")
    return log


def measures(log):
    """Return {name: value} of the `name = value` lines that print, echo or
    .meas wrote in an ngspice log; `re,im` values come back complex.

    A name printed twice must carry the same value both times (a .meas line and
    a later `print` of it); two different values, or a NaN, raise SimulationError.
    """
    found = {}
    for line in log.splitlines():
        match = _MEASURE.match(line)
        if not match:
            continue
        name, re_part, im_part = match.group(1).lower(), match.group(2), match.group(3)
        value = float(re_part) if im_part is None else complex(float(re_part), float(im_part))
        if value != value or abs(value) == float("inf"):
            raise SimulationError(f"ngspice printed a non-finite value: {line.strip()!r}")
        if name in found and abs(value - found[name]) > _REPEAT_RTOL * max(abs(value), abs(found[name])):
            raise SimulationError(f"'{name}' printed twice with different values "
                                  f"({found[name]!r} and {value!r}); give each a name")
        found[name] = value
    return found


def measure(log, name):
    """Return the one value called `name` in an ngspice log, or raise SimulationError."""
    values = measures(log)
    try:
        return values[name.lower()]
    except KeyError:
        raise SimulationError(f"ngspice log has no value '{name}' "
                              f"(it printed {sorted(values)})") from None


def _excerpt(log, lines=5):
    """The last few lines of a log, for an error message."""
    tail = [line.strip() for line in log.strip().splitlines()[-lines:]]
    return (": " + " | ".join(tail)) if tail else ""
