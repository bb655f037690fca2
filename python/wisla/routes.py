"""Route resistances of the drawn core, read from its extraction with resistance.

Magic's resistance extraction (signoff's `parasitics = "rc"`) splits each net into sub-nodes
named NET__SUFFIX joined by wire resistors (R lines), and every device finger lands on one of
those sub-nodes. A route is a net's resistance from one set of terminals (a pin, or a
capacitor's plate, tied into one node) to the terminal strips of a device, all fingers, each
finger drawing an equal share of the current, as the RF current of a device's fingers does:

    R = sum_k V_k I_k / I^2,   I_k = I / n,   V from G V = I with the pin at 0 V

(the power that the route dissipates over the square of its current), from the net's conductance
matrix G (Kirchhoff's laws on the wire resistors alone; the devices,
the capacitors and the kit's resistors are left out). The core's routes and their budgets are in
CORE_ROUTES; `python3 -m wisla.routes NETLIST` prints them as a table.
"""

import re
import sys
import warnings
from dataclasses import dataclass

import numpy as np
from scipy import sparse
from scipy.sparse import linalg

from .errors import MeasureError
from .ngspice import spice_number


class RouteError(MeasureError):
    """A netlist that cannot be read, a terminal set that is empty, or a route that is open."""


# terminal names of the kit's devices, in netlist order
TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
             "cap_cmim": ("top", "bottom"), "rppd": ("a", "b", "bulk"), "rhigh": ("a", "b", "bulk")}


def net_of(node):
    """The net of a sub-node: the part before Magic's '__' (a port node is its own net)."""
    return node.split("__")[0]


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple        # sub-node of each terminal, in TERMINALS order

    def net(self, terminal):
        return net_of(self.nodes[TERMINALS[self.model].index(terminal)])


class Extraction:
    """The wire resistors, devices and ports of one extracted subcircuit."""

    def __init__(self, text):
        text = re.sub(r"\n\+", " ", text)
        self.ports, self.resistors, self.devices = None, [], []
        self.names = []     # each wire resistor's element name, in the order of self.resistors
        inside = False
        for number, line in enumerate(text.splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                if self.ports is not None:
                    raise RouteError(f"line {number}: a second .subckt; give one flat subcircuit")
                self.ports, inside = words[2:], True
            elif head == ".ends":
                inside = False
            elif not inside:
                continue
            elif head[0] == "r":
                if len(words) < 4:
                    raise RouteError(f"line {number}: a resistor needs two nodes and a value: {line!r}")
                try:
                    ohm = spice_number(words[3], units=("", "ohm", "ohms"))
                except MeasureError as error:
                    raise RouteError(f"line {number}: {error}") from None
                if not ohm > 0:
                    raise RouteError(f"line {number}: resistor {words[0]} of {ohm} ohm")
                self.resistors.append((words[1], words[2], ohm))
                self.names.append(words[0])
            elif head[0] == "x":
                model_at = [i for i, w in enumerate(words) if "=" not in w][-1]
                model = words[model_at]
                if model in TERMINALS:
                    nodes = tuple(words[1:model_at])
                    if len(nodes) != len(TERMINALS[model]):
                        raise RouteError(f"line {number}: {model} with {len(nodes)} terminals: {line!r}")
                    self.devices.append(Device(words[0], model, nodes))
            elif head[0] in "cvil":
                continue
            else:
                raise RouteError(f"line {number}: unread line {line!r}")
        if self.ports is None:
            raise RouteError("no .subckt in the netlist")
        if not self.resistors:
            raise RouteError("the netlist holds no wire resistor: it is not an extraction with resistance")

    def terminals(self, model, terminal, **nets):
        """Sub-nodes of TERMINAL of every MODEL device whose terminals sit on the given nets
        (nets={'d': 'dl', 'g': 'vcas'}); a net may be a tuple of choices. For a kit resistor,
        nets={'ends': (NET1, NET2)} and TERMINAL is the net of the end wanted."""
        found = []
        for dev in self.devices:
            if dev.model != model:
                continue
            if "ends" in nets:
                # a kit resistor is drawn either way round: its ends by their nets, TERMINAL a net
                ends = [net_of(n) for n in dev.nodes[:2]]
                if sorted(ends) == sorted(nets["ends"]) and terminal in ends:
                    found.append(dev.nodes[ends.index(terminal)])
                continue
            if all(dev.net(t) in ((n,) if isinstance(n, str) else n) for t, n in nets.items()):
                found.append(dev.nodes[TERMINALS[model].index(terminal)])
        if not found:
            raise RouteError(f"no {model} has {terminal} with {nets}")
        return found

    def resistance(self, a, b):
        """Resistance of the route from the node set A (tied into one node, the pin) to the
        terminals B, each terminal drawing an equal share of the current: the mean of the
        terminals' voltages with 1 A in all, which is the power that the route dissipates over
        the square of that current. A terminal on the pin's own node counts with 0 V."""
        return self._solve(a, b)[0]

    def carrying(self, a, b, fraction=0.99):
        """The element names of the fewest wire resistors that dissipate FRACTION of the route's
        power (from A to B, as `resistance` measures it), largest first: the route's own resistors,
        as against the rest of its net. Returns (names, their share of the route's power)."""
        if not 0 < fraction <= 1:
            raise RouteError(f"a share of {fraction} is not a fraction of the route's power")
        ohm, powers = self._solve(a, b)
        if ohm == 0:
            return [], 1.0
        order = sorted(powers, key=powers.get, reverse=True)
        names, total = [], 0.0
        for k in order:
            names.append(self.names[k])
            total += powers[k]
            if total >= fraction * ohm:
                break
        return names, total / ohm

    def _solve(self, a, b):
        """(route resistance, {resistor index: power with 1 A in the route})."""
        a, sinks = set(a), list(b)
        if not a or not sinks:
            raise RouteError("a route needs a start and at least one terminal")
        nets = {net_of(n) for n in a | set(sinks)}
        if len(nets) != 1:
            raise RouteError(f"a route lies on one net; these nodes are on {sorted(nets)}")
        net = nets.pop()
        edges = [(k, p, q, 1.0 / ohm) for k, (p, q, ohm) in enumerate(self.resistors)
                 if net_of(p) == net and net_of(q) == net]
        name = {n: "A" if n in a else n for _, p, q, _ in edges for n in (p, q)}
        name.update({n: "A" for n in a})
        adjacent = {}
        for _, p, q, _ in edges:
            adjacent.setdefault(name[p], set()).add(name[q])
            adjacent.setdefault(name[q], set()).add(name[p])
        seen, todo = {"A"}, ["A"]
        while todo:
            for m in adjacent.get(todo.pop(), ()):
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
        open_ = sorted({n for n in sinks if name.get(n, n) not in seen})
        if open_:
            raise RouteError(f"net {net}: no wire path joins {sorted(a)[:3]} to {open_[:3]}")
        index = {n: i for i, n in enumerate(sorted(seen - {"A"}))}
        rows, cols, vals = [], [], []
        for _, p, q, conductance in edges:
            for m, k in ((name[p], name[q]), (name[q], name[p])):
                if m in index:
                    rows.append(index[m]), cols.append(index[m]), vals.append(conductance)
                    if k in index:
                        rows.append(index[m]), cols.append(index[k]), vals.append(-conductance)
        if not index:
            return 0.0, {}
        g = sparse.csc_matrix((vals, (rows, cols)), shape=(len(index), len(index)))
        current = np.zeros(len(index))
        for n in sinks:
            if name.get(n, n) != "A":
                current[index[name.get(n, n)]] += 1.0 / len(sinks)
        with warnings.catch_warnings():
            warnings.simplefilter("error", linalg.MatrixRankWarning)
            try:
                v = np.atleast_1d(linalg.spsolve(g, current))
            except (linalg.MatrixRankWarning, RuntimeError) as error:
                raise RouteError(f"net {net}: the route's conductance matrix is singular ({error})") from None
        ohm = float(v @ current)
        if not (np.isfinite(ohm) and ohm >= 0):
            raise RouteError(f"net {net}: route resistance {ohm}")
        volt = lambda n: 0.0 if name[n] == "A" else (v[index[name[n]]] if name[n] in index else 0.0)  # noqa: E731
        powers = {k: conductance * (volt(p) - volt(q)) ** 2 for k, p, q, conductance in edges}
        return ohm, powers


@dataclass
class Route:
    name: str
    budget: float       # ohm; the route's budget
    about: str
    start: tuple        # (model, terminal, nets) or a port name
    end: tuple

    def nodes(self, ex, side):
        if isinstance(side, str):
            if side not in ex.ports:
                raise RouteError(f"route {self.name}: {side} is not a port of the extraction")
            return [side]
        model, terminal, nets = side
        return ex.terminals(model, terminal, **nets)

    def measure(self, ex):
        return ex.resistance(self.nodes(ex, self.start), self.nodes(ex, self.end))

    def carrying(self, ex, fraction=0.99):
        """The route's own resistors (Extraction.carrying) and their share of its power."""
        return ex.carrying(self.nodes(ex, self.start), self.nodes(ex, self.end), fraction)


N, CAP, RPPD = "sg13_lv_nmos", "cap_cmim", "rppd"
# The drawn core's routes (architecture, routing budgets): from each pin or capacitor to all its
# devices' terminal strips. Bank unit capacitors have their dl plate at the bottom (cap_bank).
CORE_ROUTES = [
    Route("tank_m2", 0.2, "dl pin to M2's drains", "dl", (N, "d", {"d": "dl", "g": "vcas"})),
    Route("tank_msf", 0.2, "dl pin to Msf's gates", "dl", (N, "g", {"g": "dl"})),
    Route("tank_bank", 0.2, "dl pin to the bank units' dl plates",
          "dl", (CAP, "bottom", {"bottom": "dl", "top": ("xbank_d0", "xbank_d1", "xbank_d2")})),
    Route("tank_cfix", 0.2, "dl pin to Cfix's dl plate", "dl", (CAP, "top", {"top": "dl", "bottom": "vss"})),
    Route("tank_rsh", 0.2, "dl pin to Rsh's dl end", "dl", (RPPD, "dl", {"ends": ("dl", "vdd_rf")})),
    Route("tank_vdd_rf", 0.2, "vdd_rf pin to Rsh's vdd_rf end", "vdd_rf", (RPPD, "vdd_rf", {"ends": ("dl", "vdd_rf")})),
    Route("tank_cdrf", 0.2, "vdd_rf pin to Cdrf's top plate", "vdd_rf", (CAP, "top", {"top": "vdd_rf"})),
    Route("vss_tail", 0.1, "vss pin to the buffer tail's sources", "vss", (N, "s", {"d": "xbuf_so", "s": "vss"})),
    Route("vss_bank", 0.1, "vss pin to the bank switches' sources",
          "vss", (N, "s", {"d": ("xbank_d0", "xbank_d1", "xbank_d2"), "s": "vss"})),
    Route("vss_cfix", 0.1, "vss pin to Cfix's vss plate", "vss", (CAP, "bottom", {"top": "dl", "bottom": "vss"})),
    Route("vss_cdrf", 0.1, "vss pin to Cdrf's vss plate", "vss", (CAP, "bottom", {"top": "vdd_rf", "bottom": "vss"})),
    Route("vss_cc", 0.1, "vss pin to vcas's decoupling plate", "vss", (CAP, "bottom", {"top": "vcas", "bottom": "vss"})),
    Route("vss_csf", 0.1, "vss pin to vbsf's decoupling plate", "vss", (CAP, "bottom", {"top": "vbsf", "bottom": "vss"})),
    Route("vss_cb1", 0.1, "vss pin to vb1's decoupling plate", "vss", (CAP, "bottom", {"top": "vb1", "bottom": "vss"})),
    Route("vss_cdd", 0.1, "vss pin to vdd's decoupling plate", "vss", (CAP, "bottom", {"top": "vdd", "bottom": "vss"})),
    Route("s1", 0.3, "s1 pin to M1's sources", "s1", (N, "s", {"s": "s1"})),
    Route("g1", 0.5, "Cin's g1 plate to M1's gates", (CAP, "top", {"top": "g1", "bottom": "rfg"}), (N, "g", {"g": "g1", "s": "s1"})),
    Route("d1", 1.0, "d1 pin to M1's drains", "d1", (N, "d", {"d": "d1", "s": "s1"})),
    Route("s2", 1.0, "s2 pin to M2's sources", "s2", (N, "s", {"s": "s2", "g": "vcas"})),
    Route("vcas", 1.0, "vcas's decoupling plate to M2's gates", (CAP, "top", {"top": "vcas"}), (N, "g", {"g": "vcas", "d": "dl"})),
    Route("buf_so", 1.0, "Cout's source-side plate to Msf's sources", (CAP, "top", {"top": "xbuf_so"}), (N, "s", {"g": "dl", "s": "xbuf_so"})),
    Route("buf_tail", 1.0, "Cout's source-side plate to the tail's drains", (CAP, "top", {"top": "xbuf_so"}), (N, "d", {"d": "xbuf_so", "s": "vss"})),
    Route("buf_rfout", 1.0, "rfout pin to Cout's output plate", "rfout", (CAP, "bottom", {"top": "xbuf_so", "bottom": "rfout"})),
    Route("buf_vbsf", 1.0, "vbsf's decoupling plate to the tail's gates", (CAP, "top", {"top": "vbsf"}), (N, "g", {"g": "vbsf", "d": "xbuf_so"})),
    Route("buf_vdd", 1.0, "vdd pin to Msf's drains", "vdd", (N, "d", {"d": "vdd", "g": "dl"})),
    *[Route(f"bank_sw{k}", 1.0, f"bank bit {k}: its units' switch-side plates to its switches' drains",
            (CAP, "top", {"top": f"xbank_d{k}"}), (N, "d", {"d": f"xbank_d{k}"})) for k in range(3)],
    Route("rfg", 1.0, "rfg pin to Cin's rfg plate", "rfg", (CAP, "bottom", {"top": "g1", "bottom": "rfg"})),
]


def measure_all(text, routes=CORE_ROUTES):
    """{route name: ohm} of every route, from the text of an extraction with resistance."""
    ex = Extraction(text)
    return {route.name: route.measure(ex) for route in routes}


def table(values, routes=CORE_ROUTES):
    """A markdown table: route, what it joins, its resistance and budget, met or over."""
    rows = ["| route | from, to | extracted, R and C | budget | |", "|---|---|---|---|---|"]
    for route in routes:
        ohm = values[route.name]
        rows.append(f"| {route.name} | {route.about} | {ohm:.3f} ohm | {route.budget:g} ohm | "
                    f"{'met' if ohm <= route.budget else 'over'} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m wisla.routes EXTRACTED_RC_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            values = measure_all(handle.read())
    except (OSError, MeasureError) as error:
        print(f"routes: {error}", file=sys.stderr)
        return 1
    print(table(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
