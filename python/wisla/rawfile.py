"""Reader of ngspice raw files, binary and ascii, real and complex.

A raw file is one or more plots, each a text header then its values:

    Title: ...            Plotname: AC Analysis     Flags: real|complex
    No. Variables: n      No. Points: m             Variables:  (n lines: index name type)
    Binary:  (m*n doubles, or m*n (re, im) pairs, little-endian)
    Values:  (per point: its index, then its n values, one per line; complex as re,im)

The next plot's header follows the last value directly.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .errors import RawFileError

_HEADER_KEYS = ("title", "date", "command", "plotname", "flags",
                "no. variables", "no. points", "dimensions", "option")


@dataclass
class Plot:
    """One plot of a raw file: `vectors` maps lower-case names to arrays."""
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        """The name of the plot's first vector (frequency, time, ...)."""
        return next(iter(self.vectors))

    @property
    def is_complex(self):
        """True for a plot of complex data (.ac)."""
        return "complex" in self.flags.split()


def read_raw(path):
    """Read every plot of the ngspice raw file at `path` into a list of Plot."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise RawFileError(f"{path}: cannot read raw file ({exc.strerror})") from None
    plots, pos = [], 0
    while pos < len(data):
        if not data[pos:].strip():
            break
        plot, pos = _read_plot(data, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file, no plot")
    return plots


def vector(plots, name, plot_name=None):
    """Return the one vector called `name` (or v(name)), from the plot called
    `plot_name` if given; raise RawFileError if none or several match."""
    key = name.lower()
    found = []
    for plot in plots:
        if plot_name is not None and plot.name.lower() != plot_name.lower():
            continue
        for candidate in (key, f"v({key})"):
            if candidate in plot.vectors:
                found.append((plot.name, plot.vectors[candidate]))
                break
    where = f" in plot '{plot_name}'" if plot_name else ""
    if not found:
        names = sorted({n for p in plots for n in p.vectors})
        raise RawFileError(f"no vector '{name}'{where}; the file has {names}")
    if len(found) > 1:
        raise RawFileError(f"vector '{name}' is in {len(found)} plots "
                           f"({[p for p, _ in found]}); name the plot")
    return found[0][1]


def _read_plot(data, pos, path):
    """Parse one plot starting at byte `pos`; return it and the next plot's offset."""
    header, variables, pos, kind = _read_header(data, pos, path)
    n_vars, n_points = len(variables), header["no. points"]
    is_complex = "complex" in header["flags"].split()
    if kind == "binary":
        values, pos = _binary_values(data, pos, n_vars, n_points, is_complex, path)
    else:
        values, pos = _ascii_values(data, pos, n_vars, n_points, is_complex, path)
    plot_label = f"{path}: plot '{header['plotname']}'"
    bad = ~np.isfinite(values)
    if bad.any():
        point, var = np.argwhere(bad)[0]
        raise RawFileError(f"{plot_label}: NaN or infinite value in "
                           f"'{variables[var]}' at point {point}")
    plot = Plot(header.get("title", ""), header["plotname"], header["flags"])
    for i, name in enumerate(variables):
        column = values[:, i]
        if i == 0 and is_complex and not column.imag.any():
            column = column.real           # the sweep of an .ac plot is real
        plot.vectors[name] = column
    return plot, pos


def _next_line(data, pos):
    """Return the text line starting at byte `pos` and the offset after it."""
    end = data.find(b"\n", pos)
    end = len(data) if end < 0 else end
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _read_header(data, pos, path):
    """Parse header lines up to 'Binary:' or 'Values:'."""
    header, variables = {}, []
    while True:
        if pos >= len(data):
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:' "
                               f"(truncated or not a raw file)")
        line, pos = _next_line(data, pos)
        key, _, rest = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            kind = key
            break
        if key == "variables":
            variables, pos = _read_variables(data, pos, header, path)
        elif key in _HEADER_KEYS:
            header[key] = rest.strip()
        else:
            raise RawFileError(f"{path}: garbled raw header line {line[:60]!r}")
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: raw header has no '{key}' line")
    if not variables:
        raise RawFileError(f"{path}: raw header has no 'Variables:' list")
    if not {"real", "complex"} & set(header["flags"].split()):
        raise RawFileError(f"{path}: raw header flags {header['flags']!r} "
                           f"are neither real nor complex")
    if header["no. points"] < 1:
        raise RawFileError(f"{path}: plot '{header['plotname']}' has no points")
    return header, variables, pos, kind


def _read_variables(data, pos, header, path):
    """Parse the 'Variables:' list, whose length 'No. Variables' gives."""
    for key in ("no. variables", "no. points"):
        try:
            header[key] = int(header[key])
        except (KeyError, ValueError):
            raise RawFileError(f"{path}: raw header '{key}' is missing or not "
                               f"a whole number ({header.get(key)!r})") from None
    names = []
    for i in range(header["no. variables"]):
        line, pos = _next_line(data, pos)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(i):
            raise RawFileError(f"{path}: variable {i} of {header['no. variables']} "
                               f"is garbled or missing ({line[:60]!r})")
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"{path}: variable '{name}' is listed twice")
        names.append(name)
    return names, pos


def _binary_values(data, pos, n_vars, n_points, is_complex, path):
    """Read n_points rows of n_vars little-endian doubles (pairs if complex)."""
    width = 2 if is_complex else 1
    count = n_points * n_vars * width
    available = (len(data) - pos) // 8
    if available < count:
        raise RawFileError(f"{path}: truncated binary raw file: "
                           f"{available // (n_vars * width)} of {n_points} points "
                           f"(the header's 'No. Points')")
    raw = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
    if is_complex:
        raw = raw[0::2] + 1j * raw[1::2]
    return raw.reshape(n_points, n_vars), pos + 8 * count


def _ascii_values(data, pos, n_vars, n_points, is_complex, path):
    """Read n_points of ascii values: index, then one value per variable."""
    rows, tokens = [], []
    while len(rows) < n_points:
        if pos >= len(data):
            raise RawFileError(f"{path}: truncated ascii raw file: {len(rows)} of "
                               f"{n_points} points (the header's 'No. Points')")
        line, pos = _next_line(data, pos)
        if line.startswith(("Title:", "Plotname:")):
            raise RawFileError(f"{path}: ascii raw plot ends after {len(rows)} of "
                               f"{n_points} points (the header's 'No. Points')")
        tokens += line.split()
        if len(tokens) == n_vars + 1:
            rows.append(_ascii_row(tokens, len(rows), is_complex, path))
            tokens = []
        elif len(tokens) > n_vars + 1:
            raise RawFileError(f"{path}: point {len(rows)} of the ascii raw file "
                               f"has more than {n_vars} values")
    while pos < len(data):                 # blank lines before the next plot
        line, after = _next_line(data, pos)
        if line.strip():
            break
        pos = after
    return np.array(rows), pos


def _ascii_row(tokens, index, is_complex, path):
    """Parse one point's tokens: its index, then its values (re,im if complex)."""
    if tokens[0] != str(index):
        raise RawFileError(f"{path}: ascii raw point {index} is numbered {tokens[0]!r}")
    try:
        if is_complex:
            pairs = [t.split(",") for t in tokens[1:]]
            if any(len(p) != 2 for p in pairs):
                raise ValueError
            return [complex(float(re), float(im)) for re, im in pairs]
        return [float(t) for t in tokens[1:]]
    except ValueError:
        raise RawFileError(f"{path}: ascii raw point {index} holds a value that is "
                           f"not a number: {tokens[1:]}") from None
