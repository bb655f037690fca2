"""Blocks cut from the extracted core, for the model's block simulations.

The core extracted with resistance is one flat subcircuit: devices X0, X1, ..., wire and via
resistors Rw0, Rw1, ... and wiring capacitors Cw0, Cw1, .... Each net of the schematic is split
into Magic's sub-nodes, named NET__SUFFIX (s1__label0xt10, vcas__a_1736_14722t2; the net's own
name, where it is kept, is one of them), joined by the net's wire resistors; a net's base name
(the part before '__') is the schematic's. A capacitance-only extraction is the case of a single
sub-node a net and no resistors.

A block is a set of devices re-written as a subcircuit of its own, with the wiring that belongs
to it:

  * its own nets (internal to the block: a predicate on the base name, and every unnamed net_...
    that its devices reach, with every device on it), each with all its wire resistors;
  * on each net that is a port with a route (ROUTED: the model's signal nets and the supplies),
    the part of the net's wire network that carries the block's current: 1 A drawn equally by
    each of the block's device terminals on the net and returned at the net's hub (the port's
    sub-node: the pin of a core port, M1's or M2's gate sub-node for g1 and vcas, ground for vss).
    The sub-nodes through which at least NODE_SHARE of that current flows (each joined to the hub
    by its largest-current wires) are the block's on that net, and every resistor between two of
    them comes with the block; the cut route must read within ROUTE_TOLERANCE of the whole
    network's resistance. A trunk that several blocks' currents share (the tank's strap from the
    dl pin, the ground's) is thus in each of those blocks, each carrying its own block's current
    (their coupling through it is left out); a resistor of a signal net that no block's current
    reaches that much goes to the block, holding one of its ends, whose current through it is
    largest;
  * a supply that only one block uses at RF comes whole with that block (vdd and its decoupling
    with the buffer); on a port net without a route (a DC bias or a trim pin, held by a source in
    the block deck), every sub-node is the port;
  * each wiring capacitor goes to one block, by its ends' owners: a sub-node other than a hub is
    owned by the block whose current through it is largest (the first in order of equals); the
    capacitor comes with the first owner of its ends whose cut can write both ends: a node of
    the cut as itself, a sub-node of one of its ports as the port, a net with no AC signal as
    ground. The rest are left to `wiring`, summed at the model's nodes.

What no part here covers is an error: a device at one of the model's nodes in no block
(`uncovered`) and a wire resistor of those nets in none (`unrouted`).
"""

import re

import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import spsolve

from .errors import MeasureError, ModelError
from .ngspice import spice_number

NODE_SHARE = 0.001     # a sub-node is on a block's route when this much of its current passes it
ROUTE_TOLERANCE = 0.02  # a cut route may leave out at most this part of the route's resistance
SUPPLIES = ("vss", "vdd", "vdd_rf")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def base(node):
    """A sub-node's net: the part of its name before Magic's '__' suffix, lower case."""
    return node.lower().split("__")[0]


def flat_lines(netlist_text):
    """The element lines of a flat extracted netlist (continuations joined, comments dropped);
    a netlist with more than one subcircuit is not the flat extraction, and fails."""
    text = netlist_text.replace("\n+", " ")
    subckts = re.findall(r"(?im)^\s*\.subckt\s", text)
    if len(subckts) != 1:
        raise ModelError(f"the model's blocks are cut from the flat extracted core; this netlist holds "
                         f"{len(subckts)} subcircuits")
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xcr":
            lines.append(words)
    return lines


def device_nets(words):
    """(nets, model) of an X line: the nets run up to the first word that names no net."""
    at = next((i for i, w in enumerate(words[1:], 1) if "=" in w), len(words))
    if at < 3:
        raise ModelError(f"device line {' '.join(words)!r} names no nets and model")
    return [w.lower() for w in words[1:at - 1]], words[at - 1].lower()


def _value(words, what, tc=False):
    """The value of an 'Xname node node value' line; with tc, a wire resistor that the benches'
    corner copy wrote may carry its temperature coefficient as a fifth word, tc1=NUMBER, which the
    cut keeps (the line is written into the block as it is)."""
    if tc and len(words) == 5:
        found = re.fullmatch(r"(?i)tc1=(\S+)", words[4])
        try:
            spice_number(found[1]) if found else None
        except MeasureError:
            found = None
        if not found:
            raise ModelError(f"unreadable {what} line: {' '.join(words)!r}")
    elif len(words) != 4:
        raise ModelError(f"unreadable {what} line: {' '.join(words)!r}")
    try:
        value = spice_number(words[3])
    except MeasureError:
        raise ModelError(f"{what} {words[0]}: value {words[3]!r} is not a number") from None
    if not value > 0:
        raise ModelError(f"{what} {words[0]}: value {words[3]!r} is not positive")
    return value


class Extraction:
    """The flat extracted core, parsed once: its devices, wire resistors, ties and capacitors."""

    def __init__(self, netlist_text):
        self.devices, self.wires, self.ties, self.caps = [], [], [], []
        for words in flat_lines(netlist_text):
            kind, name = words[0][0].lower(), words[0].lower()
            if kind == "x":
                nets, model = device_nets(words)
                self.devices.append((name, nets, model, words))
            elif kind == "r" and name.startswith("rfloat"):
                self.ties.append((words, words[1].lower()))      # a poly body's 1e15 tie to ground
            elif kind == "r":
                value = _value(words, "wire resistor", tc=True)
                self.wires.append((name, words[1].lower(), words[2].lower(), value, words))
            else:
                value = _value(words, "wiring capacitor")
                self.caps.append((name, words[1].lower(), words[2].lower(), value, words))
        self.wires_on = {}
        for wire in self.wires:
            if base(wire[1]) != base(wire[2]):
                raise ModelError(f"wire resistor {wire[4][0]} joins two nets, {wire[1]} and {wire[2]}")
            self.wires_on.setdefault(base(wire[1]), []).append(wire)
        self.nodes = {n for _, nets, _, _ in self.devices for n in nets} | \
            {n for w in self.wires for n in w[1:3]} | {n for c in self.caps for n in c[1:3]}

    def gate_node(self, pick, what):
        """The sub-node that stands for the chosen MOS devices' gate (M1's or M2's, the hub of g1
        or vcas). Gates on one sub-node: that sub-node. Gates spread over several sub-nodes of one
        net (Magic's reduction of M2's gate columns gives two, each with half the fingers, joined
        to each other and to a star node that leads on to CC's plate): the sub-node off the gates
        from which their route, 1 A drawn as the gates are counted, is least, so that each gate
        group keeps its own wire to the hub in the block. No gate, gates on several nets, or no
        sub-node off the gates joined to them fails."""
        counts = {}
        for name, nets, model, _ in self.devices:
            if model in MOS and pick(name, nets, model):
                counts[nets[1]] = counts.get(nets[1], 0) + 1
        if len(counts) == 1:
            return next(iter(counts))
        if not counts:
            raise ModelError(f"{what}: no gate found")
        nets = {base(n) for n in counts}
        if len(nets) != 1:
            raise ModelError(f"{what}: the gates sit on {len(nets)} nets ({', '.join(sorted(nets))}), not one")
        wires = self.wires_on.get(nets.pop(), [])
        start = min(counts)
        reach = _reached(sorted({start} | {n for w in wires for n in w[1:3]}), wires, start)
        if not set(counts) <= reach:
            raise ModelError(f"{what}: the gates' sub-nodes are not joined by wires")
        candidates = sorted(reach - set(counts))
        if not candidates:
            raise ModelError(f"{what}: the gates sit on {len(counts)} sub-nodes and their net has no other")
        return min(candidates, key=lambda n: (_route_resistance(wires, n, counts), n))

    def dc_node(self, net):
        """A sub-node of net at which to read its DC level: the net's own name where the
        extraction kept it, otherwise its first sub-node by name."""
        if net in self.nodes:
            return net
        subs = sorted(n for n in self.nodes if base(n) == net)
        if not subs:
            raise ModelError(f"the extracted core has no net {net}")
        return subs[0]


def route(ex, net, hub, weights):
    """The flow of 1 A drawn by a block's terminals on net (weights: {sub-node: terminals}) and
    returned at the hub, through the net's wire network: ({sub-node: share of the current through
    it}, {wire name: share through it}). A terminal with no wire path to the hub fails."""
    wires = ex.wires_on.get(net, [])
    nodes, v = _potentials(wires, hub, weights, net)
    total = float(sum(weights.values()))
    through = {n: 0.0 for n in nodes}
    for node, k in weights.items():
        through[node] += k / total
    through[hub] += 1.0
    wire_share = {}
    for name, a, b, ohms, _ in wires:
        i = abs(v[a] - v[b]) / ohms
        wire_share[name] = i
        through[a] += i
        through[b] += i
    node_share = {n: min(1.0, t / 2) for n, t in through.items()}
    return node_share, wire_share


def _potentials(wires, hub, weights, net):
    """The sub-nodes' potentials for 1 A drawn equally by the weighted terminals and returned at
    the hub (0 V), through the wires: (nodes, {node: volts}). A terminal that no wire joins to the
    hub fails; a sub-node off the hub's network sits at 0 V and carries nothing."""
    nodes = sorted({hub, *weights} | {n for w in wires for n in w[1:3]})
    reach = _reached(nodes, wires, hub)
    lost = [node for node in weights if node not in reach]
    if lost:
        raise ModelError(f"net {net}: terminal {lost[0]} has no wire path to {hub}")
    live = [n for n in nodes if n in reach and n != hub]
    v = {n: 0.0 for n in nodes}
    if not live:
        return nodes, v
    index = {n: i for i, n in enumerate(live)}
    rows, cols, vals = [], [], []
    for _, a, b, ohms, _ in wires:
        for x, y in ((a, b), (b, a)):
            if x in index:
                rows.append(index[x])
                cols.append(index[x])
                vals.append(1 / ohms)
                if y in index:
                    rows.append(index[x])
                    cols.append(index[y])
                    vals.append(-1 / ohms)
    g = csc_matrix((vals, (rows, cols)), shape=(len(live), len(live)))
    total = float(sum(weights.values()))
    inject = np.zeros(len(live))
    for node, k in weights.items():
        if node in index:
            inject[index[node]] += k / total
    x = np.atleast_1d(spsolve(g, inject))
    for n, i in index.items():
        v[n] = float(x[i])
    return nodes, v


def _route_nodes(wires, node_share, wire_share, hub, weights):
    """A block's sub-nodes on one net: the hub, its terminals and every sub-node that NODE_SHARE
    of its current passes, each joined to the hub by following from it the wire of largest current
    (current runs down the potential, so the walk ends at the hub)."""
    on = {n for n, s in node_share.items() if s >= NODE_SHARE} | {hub} | set(weights)
    adjacent = {}
    for name, a, b, _, _ in wires:
        adjacent.setdefault(a, []).append((wire_share[name], b))
        adjacent.setdefault(b, []).append((wire_share[name], a))
    linked = _reached(on, [w for w in wires if w[1] in on and w[2] in on], hub)
    for node in sorted(on - linked):
        walk, at = [node], node
        while at not in linked:
            nxt = [(s, m) for s, m in adjacent.get(at, []) if m not in walk]
            if not nxt:
                raise ModelError(f"sub-node {node} has no wire path to {hub}")
            at = max(nxt)[1]
            walk.append(at)
        on |= set(walk)
        linked |= set(walk)
        linked = _reached(on, [w for w in wires if w[1] in on and w[2] in on], hub)
    return on


def _route_resistance(wires, hub, weights):
    """The resistance of a route as its block draws it: the terminals' mean voltage, weighted as
    the current is drawn, for 1 A returned at the hub."""
    if set(weights) <= {hub}:
        return 0.0
    _, v = _potentials(wires, hub, weights, "route")
    total = float(sum(weights.values()))
    return sum(k / total * v[node] for node, k in weights.items())


def _reached(nodes, wires, start):
    adjacent = {n: [] for n in nodes}
    for _, a, b, _, _ in wires:
        adjacent.setdefault(a, []).append(b)
        adjacent.setdefault(b, []).append(a)
    seen, todo = {start}, [start]
    while todo:
        for m in adjacent[todo.pop()]:
            if m not in seen:
                seen.add(m)
                todo.append(m)
    return seen


class Block:
    """One block's choice: devices (a predicate on instance, nets, model), ports in order, a
    predicate on the base names of its own nets, the port nets whose whole wire network comes with
    it (`whole`: a supply that only this block uses at RF, its decoupling in the block) and the
    port nets that are DC ports for it though routed for others (`dc`)."""

    def __init__(self, name, devices, ports, own=None, whole=(), dc=()):
        self.name, self.devices, self.ports = name, devices, [p.lower() for p in ports]
        self.own = own or (lambda net: False)
        self.whole, self.dc = set(whole), set(dc)


def partition(ex, blocks, hubs, routed):
    """Every block's devices, its sub-nodes on each net, its wire resistors, and the owner of each
    sub-node (for the capacitors), from the block choices (a list of Block), the hubs
    ({net: sub-node}) and the routed nets. Returns {block: {"devices", "nodes", "wires", "inner"}}
    and {sub-node: block}."""
    result, flows, errors = {}, {}, {}
    for blk in blocks:
        chosen = [(name, nets, model, words) for name, nets, model, words in ex.devices
                  if blk.devices(name, [base(n) for n in nets], model)]
        if not chosen:
            raise ModelError(f"block {blk.name}: no device of the extracted core is chosen")
        # an unnamed net (net_...) that a chosen device reaches is the block's own, and so is every
        # device on it (the middle segments of a resistor chain): follow them until none is left
        inner, grown = set(), True
        while grown:
            grown = False
            for name, nets, _, _ in chosen:
                for net in map(base, nets):
                    if net in blk.ports or net == "vss" or blk.own(net) or net in inner:
                        continue
                    if not net.startswith("net_"):
                        raise ModelError(f"block {blk.name}: device {name} reaches net {net}, neither a port "
                                         f"nor its own")
                    inner.add(net)
                    grown = True
            picked = {c[0] for c in chosen}
            for dev in ex.devices:
                if dev[0] not in picked and any(base(n) in inner for n in dev[1]):
                    chosen.append(dev)
                    grown = True
        own_nets = {base(n) for _, nets, _, _ in chosen for n in nets
                    if base(n) in inner or blk.own(base(n))}
        nodes, wires, shares = {}, set(), {}
        for net in own_nets:                                   # an own net comes whole
            subs = {n for n in ex.nodes if base(n) == net}
            nodes[net] = subs
            wires |= {w[0] for w in ex.wires_on.get(net, [])}
            shares.update({w[0]: 1.0 for w in ex.wires_on.get(net, [])})
        whole = {base(n) for _, nets, _, _ in chosen for n in nets} & blk.whole
        for net in whole:                                      # a port net that comes whole
            nodes[net] = {n for n in ex.nodes if base(n) == net} | {hubs.get(net, net)}
            wires |= {w[0] for w in ex.wires_on.get(net, [])}
            shares.update({w[0]: 1.0 for w in ex.wires_on.get(net, [])})
        for net in sorted({base(n) for _, nets, _, _ in chosen for n in nets} - own_nets - whole):
            if net not in routed or net in blk.dc:
                continue                                       # a DC port: every sub-node is the port
            hub = hubs.get(net, net)
            weights = {}
            for _, nets, _, _ in chosen:
                for n in nets:
                    if base(n) == net:
                        weights[n] = weights.get(n, 0) + 1
            node_share, wire_share = route(ex, net, hub, weights)
            flows[(blk.name, net)] = (node_share, wire_share)
            shares.update(wire_share)
            on = _route_nodes(ex.wires_on.get(net, []), node_share, wire_share, hub, weights)
            nodes[net] = on
            kept = {w[0] for w in ex.wires_on.get(net, []) if w[1] in on and w[2] in on}
            wires |= kept
            full = _route_resistance(ex.wires_on.get(net, []), hub, weights)
            mine = _route_resistance([w for w in ex.wires_on.get(net, []) if w[0] in kept], hub, weights)
            errors[(blk.name, net)] = (mine - full, full)
            if abs(mine - full) > ROUTE_TOLERANCE * full:
                raise ModelError(f"block {blk.name}: its route on {net} reads {mine:.4g} ohm against the whole "
                                 f"network's {full:.4g} ohm")
        result[blk.name] = {"devices": chosen, "nodes": nodes, "wires": wires, "inner": inner,
                            "own": own_nets, "whole": whole, "block": blk, "shares": shares}
    # a resistor of a signal net that no block's current reaches by NODE_SHARE goes, with its far
    # end, to the block whose current through it is largest of those that hold one of its ends
    for net in sorted(set(routed) - set(SUPPLIES)):
        holders = [b for b in result if (b, net) in flows]
        left = [w for w in ex.wires_on.get(net, []) if not any(w[0] in result[h]["wires"] for h in holders)]
        while left:
            rest = []
            for name, a, b, _, _ in left:
                near = [h for h in holders if a in result[h]["nodes"][net] or b in result[h]["nodes"][net]]
                if not near:
                    rest.append((name, a, b, None, None))
                    continue
                best = max(near, key=lambda h: flows[(h, net)][1].get(name, 0.0))
                result[best]["wires"].add(name)
                result[best]["nodes"][net] |= {a, b}
            if len(rest) == len(left):
                break
            left = rest
    owner = {}
    for name, part in result.items():
        for net in part["own"] | part["whole"]:
            for n in part["nodes"][net]:
                if n != hubs.get(net, net) or net in part["own"]:
                    owner[n] = name
    for net in sorted(routed):
        share = {}
        for name in result:
            if (name, net) in flows:
                for n, s in flows[(name, net)][0].items():
                    if n in result[name]["nodes"][net] and s > share.get(n, (-1.0, None))[0] + 1e-9:
                        share[n] = (s, name)
        for n, (s, name) in share.items():
            if n != hubs.get(net, net) and n not in owner:
                owner[n] = name
    for name in result:
        result[name]["route_error"] = {net: e for (b, net), e in errors.items() if b == name}
    return result, owner


def wire_groups(result):
    """Each wire resistor's one block, for the noise shares: of the blocks whose cut holds it, the
    one whose current through it is largest (an own net's resistors are its block's)."""
    best = {}
    for name, part in result.items():
        for wire in part["wires"]:
            share = part["shares"].get(wire, 0.0)
            if wire not in best or share > best[wire][0] + 1e-12:
                best[wire] = (share, name)
    return {wire: name for wire, (_, name) in best.items()}


def _namer(ex, part, hubs):
    """The cut's name for each sub-node of one block: the hub of each routed port net is the port
    and vss's hub (the pin) ground; every sub-node of a DC port is the port; the block's other
    sub-nodes keep their names (one that equals a port's name is renamed NAME__in)."""
    blk = part["block"]
    ports = blk.ports
    if "vss" in ports:
        raise ModelError(f"block {blk.name}: vss is ground, not a port")
    name_of = {}
    for net, subs in part["nodes"].items():
        for n in subs:
            name_of[n] = f"{n}__in" if n in ports else n
    name_of[hubs.get("vss", "vss")] = "0"
    for port in ports:
        if port in part["nodes"]:
            name_of[hubs.get(port, port)] = port
        else:
            for n in ex.nodes:
                if base(n) == port:
                    name_of[n] = port
    return name_of


def _cap_ends(blk, a, b, name_of, signal):
    """A wiring capacitor's two ends in a block's cut, or None when an end cannot be written
    there: a sub-node of the cut is itself; one of a port net outside the cut is the port; one of
    another model node's net cannot be written (the capacitor is a coupling of the model's nodes);
    any other (a supply, a bias, a trim pin, a poly body) is AC ground."""
    ends = []
    for n in (a, b):
        m = "0" if n == "0" else name_of.get(n)
        if m is None:
            net = base(n)
            if net in blk.ports:
                m = net
            elif net in signal:
                return None
            else:
                m = "0"
        ends.append(m)
    return ends


def place_caps(ex, result, owner, hubs, signal):
    """Each wiring capacitor's one block, {capacitor: (block, (end, end))}: the first of its ends'
    owners (in the capacitor's order) whose cut can write both its ends; the rest are left to
    `wiring`."""
    namers = {name: _namer(ex, part, hubs) for name, part in result.items()}
    placed = {}
    for cname, a, b, _, _ in ex.caps:
        for holder in dict.fromkeys(owner.get(n) for n in (a, b)):
            if holder is None or holder not in result:
                continue
            ends = _cap_ends(result[holder]["block"], a, b, namers[holder], signal)
            if ends is not None:
                placed[cname] = (holder, ends)
                break
    return placed


def cut(ex, part, placed, hubs, sub_name):
    """The subcircuit SUB_NAME of one block of the partition (its devices, its wires, the poly
    bodies' ties on its nodes and the capacitors `placed` with it), its instance names, and the
    names of those capacitors."""
    blk = part["block"]
    name_of = _namer(ex, part, hubs)
    where = lambda n: "0" if n == "0" else name_of.get(n)  # noqa: E731
    body = []
    for name, nets, model, words in part["devices"]:
        mapped = [where(n) for n in nets]
        if None in mapped:
            n = nets[mapped.index(None)]
            raise ModelError(f"block {blk.name}: device {words[0]} reaches {n}, which is not in its cut")
        body.append(" ".join([words[0], *mapped, *words[len(nets) + 1:]]))
    for name, a, b, ohms, words in ex.wires:
        if name not in part["wires"]:
            continue
        ea, eb = where(a), where(b)
        if ea is None or eb is None:
            raise ModelError(f"block {blk.name}: wire {words[0]} ends outside its cut")
        if ea != eb:
            body.append(" ".join([words[0], ea, eb, *words[3:]]))
    for words, n in ex.ties:
        if where(n) not in (None, "0"):
            body.append(" ".join([words[0], where(n), "0", words[3]]))
    taken = set()
    for cname, a, b, farads, words in ex.caps:
        if placed.get(cname, (None,))[0] != blk.name:
            continue
        ends = placed[cname][1]
        taken.add(cname)
        if ends[0] != ends[1]:
            body.append(" ".join([words[0], ends[0], ends[1], words[3]]))
    names = {d[0] for d in part["devices"]}
    return "\n".join([f".subckt {sub_name} {' '.join(blk.ports)}", *body, f".ends {sub_name}"]), names, taken


def wiring(ex, nodes, taken):
    """The wiring capacitors that no cut block takes, at the model's nodes: {node or 'a-b':
    farads}. A capacitor between two model nodes' nets is a coupling; one from a model node's net
    to any other net is to ground."""
    nodes = [n.lower() for n in nodes]
    result = {}
    for name, a, b, value, _ in ex.caps:
        if name in taken:
            continue
        a, b = base(a), base(b)
        if a in nodes and b in nodes:
            if a == b:
                continue
            key = "-".join(sorted((a, b), key=nodes.index))
        elif a in nodes or b in nodes:
            key = a if a in nodes else b
        else:
            continue
        result[key] = result.get(key, 0.0) + value
    return result


def admittance(volts, amps):
    """Y from n runs on n ports: column k of V and I are the port voltages and the currents into
    the block in run k, so I = Y V and Y = I V^-1. A singular set of runs fails."""
    v, i = np.asarray(volts, complex), np.asarray(amps, complex)
    if v.shape != i.shape or v.ndim != 2 or v.shape[0] != v.shape[1]:
        raise ModelError(f"runs of shapes {v.shape} and {i.shape} give no square admittance")
    if not (np.isfinite(v).all() and np.isfinite(i).all()):
        raise ModelError("a run's voltage or current is not finite")
    if abs(np.linalg.det(v)) < 1e-12 * max(1.0, np.abs(v).max()) ** len(v):
        raise ModelError("the runs' port voltages are not independent")
    return i @ np.linalg.inv(v)


def uncovered(ex, nodes, covered):
    """The devices that reach one of the model's nodes' nets but are in no cut block (instance
    names as written): each is a part of the circuit that the model would leave out."""
    nodes = {n.lower() for n in nodes}
    return [words[0] for name, nets, _, words in ex.devices
            if nodes & {base(n) for n in nets} and name not in covered]


def unrouted(ex, nodes, covered_wires):
    """The wire resistors of the model's nodes' nets that are in no cut block (names as written)."""
    nodes = {n.lower() for n in nodes}
    return [w[4][0] for w in ex.wires if base(w[1]) in nodes and w[0] not in covered_wires]


# ---- the LNA's blocks ----

SIGNAL = ("rfg", "g1", "s1", "d1", "s2", "dl", "vcas", "rfout")   # the model's nodes' nets
ROUTED = SIGNAL + SUPPLIES


def lna_blocks(groups):
    """The model's blocks of the extracted core, from noise.extracted_groups' device groups:
    M1, M2, the buffer (Msf, its tail, Cout, and Cdd with vdd's wiring), Cin, Rb, Rsh, vcas's decoupling (XCC, the RC's
    resistor from the shunt, and the gates of the replica's M2 copy, drains at its level shift d2r) and the bank
    (its switched units and the fixed centring capacitor from dl to vss). Ports in the model's
    order first."""
    g = lambda group: (lambda name, nets, mdl: groups.get(name) == group)  # noqa: E731
    return [
        Block("m1", g("m1"), ["g1", "d1", "s1"]),
        Block("m2", g("m2"), ["vcas", "dl", "s2"]),
        # the buffer with vdd's decoupling (Cdd) and vdd's whole network: Msf's drains are its only
        # RF current on vdd, and it returns through Cdd as well as through the pin
        Block("buffer", lambda name, nets, mdl: groups.get(name) == "buffer" or (mdl == "cap_cmim" and
                                                                                set(nets) == {"vdd", "vss"}),
              ["dl", "rfout", "vbsf", "vdd"], own=lambda n: n.startswith("xbuf_"), whole=("vdd",)),
        Block("cin", lambda name, nets, mdl: mdl == "cap_cmim" and set(nets) == {"g1", "rfg"}, ["rfg", "g1"]),
        Block("rb", g("rb"), ["g1", "vb1"]),
        Block("rsh", g("rsh"), ["dl", "vdd_rf"]),
        Block("vcas", lambda name, nets, mdl: "vcas" in nets and groups.get(name) != "m2",
              ["vcas", "xbias_vcr", "xbias_d2r", "xbias_s2r"]),
        Block("bank", lambda name, nets, mdl: groups.get(name) == "bank" or (mdl == "cap_cmim" and
                                                                              set(nets) == {"dl", "vss"}),
              ["dl", "tf0", "tf1", "tf2", "vdd"], own=lambda n: n.startswith("xbank_"), dc=("vdd",)),
    ]


def msf_block(groups):
    """Msf alone (the buffer's devices with their gate on dl), for its device figures."""
    return Block("msf", lambda name, nets, mdl: groups.get(name) == "buffer" and mdl in MOS and nets[1] == "dl",
                 ["dl", "vdd", "xbuf_so"])


def lna_hubs(ex, groups):
    """Each routed net's hub: the core's pin for its ports, M1's gate sub-node for g1 and M2's for
    vcas (Extraction.gate_node: where the gates spread over several sub-nodes, the one off them
    from which their route is least)."""
    hubs = {net: net for net in ROUTED}
    hubs["g1"] = ex.gate_node(lambda name, nets, mdl: groups.get(name) == "m1", "M1")
    hubs["vcas"] = ex.gate_node(lambda name, nets, mdl: groups.get(name) == "m2", "M2")
    for net, hub in hubs.items():
        if hub not in ex.nodes:
            raise ModelError(f"the extracted core has no node {hub} (the hub of {net})")
    return hubs


def lna_partition(ex, groups):
    """The model's blocks cut into one partition of the extraction: (partition, the capacitors'
    placement, hubs);
    a device at the model's nodes, or a wire resistor of their nets, in no block fails."""
    hubs = lna_hubs(ex, groups)
    result, owner = partition(ex, lna_blocks(groups), hubs, ROUTED)
    covered = {name for part in result.values() for name, *_ in part["devices"]}
    left = uncovered(ex, SIGNAL, covered)
    if left:
        raise ModelError(f"devices at the model's nodes are in no block: {', '.join(left)}")
    loose = unrouted(ex, SIGNAL, {w for part in result.values() for w in part["wires"]})
    if loose:
        raise ModelError(f"wire resistors at the model's nodes are in no block: {', '.join(loose[:8])}"
                         + (f" and {len(loose) - 8} more" if len(loose) > 8 else ""))
    return result, place_caps(ex, result, owner, hubs, SIGNAL), hubs
