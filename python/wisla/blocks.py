"""Blocks cut from the extracted core, for the model's block simulations.

The extracted wisla_core is one flat subcircuit: devices X0, X1, ... and wiring capacitors Cw0,
Cw1, ..., with the schematic's net names (noise.extracted_groups reads a device's block from its
nets). A block here is a set of those lines re-written as a subcircuit of its own: its devices,
and every wiring capacitor that touches one of its own nets. Each net of a device is either a
port of the block or one of its own nets; a capacitor's far end that is neither is written as
ground, which is what it is at RF (a supply, a decoupled bias or a DC trim pin).
"""

import re

import numpy as np

from .errors import ModelError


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
    return [w.lower() for w in words[1:at - 1]], words[at - 1].lower()


def cut(netlist_text, name, devices, ports, own=lambda net: False):
    """The subcircuit NAME of the chosen devices, their instance names and the block's own nets.

    devices: a predicate (instance, nets, model) -> bool; ports: the block's ports in order;
    own: a predicate on a net that is the block's own (internal, or a port only it drives), whose
    wiring capacitors come with the block. Every net of a chosen device must be a port, vss
    (written as ground), its own, or an unnamed net (net_...), which is then its own too, with
    every device on it; a wiring capacitor with one end on an own net comes with its other end a
    port, its own, or ground.
    """
    ports = [p.lower() for p in ports]
    lines = flat_lines(netlist_text)
    devs = []
    for words in lines:
        if words[0][0].lower() == "x":
            nets, model = device_nets(words)
            devs.append((words, nets, devices(words[0].lower(), nets, model)))
    chosen = [(words, nets) for words, nets, pick in devs if pick]
    if not chosen:
        raise ModelError(f"block {name}: no device of the extracted core is chosen")
    # an unnamed net (net_...) that a chosen device reaches is the block's own, and so is every
    # device on it (the middle segments of a resistor chain): follow them until none is left
    inner, grown = set(), True
    while grown:
        grown = False
        for words, nets in chosen:
            for net in nets:
                if net in ports or net == "vss" or own(net) or net in inner:
                    continue
                if not net.startswith("net_"):
                    raise ModelError(f"block {name}: device {words[0]} reaches net {net}, neither a port nor its own")
                inner.add(net)
                grown = True
        picked = {id(w) for w, _ in chosen}
        for words, nets, _ in devs:
            if id(words) not in picked and any(net in inner for net in nets):
                chosen.append((words, nets))
                grown = True
    mine = lambda net: own(net) or net in inner  # noqa: E731
    body = []
    for words, nets in chosen:
        mapped = ["0" if net == "vss" and net not in ports else net for net in nets]
        body.append(" ".join([words[0], *mapped, *words[len(nets) + 1:]]))
    own_nets = set(inner)
    for words in lines:
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        a, b = words[1].lower(), words[2].lower()
        if not (mine(a) or mine(b)):
            continue
        own_nets.update(n for n in (a, b) if mine(n))
        ends = [n if (n in ports or mine(n)) else "0" for n in (a, b)]
        if ends[0] != ends[1]:
            body.append(" ".join([words[0], *ends, words[3]]))
    names = {words[0].lower() for words, _ in chosen}
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"]), names, own_nets


def wiring(netlist_text, nodes, owned):
    """The wiring capacitors that belong to no cut block, at the model's nodes: {node or
    'a-b': farads}. A capacitor between two model nodes is a coupling; one from a model node to
    any other net is to ground; one that touches a block's own net (`owned`, a set of nets)
    belongs to that block."""
    nodes = [n.lower() for n in nodes]
    result = {}
    for words in flat_lines(netlist_text):
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        a, b = words[1].lower(), words[2].lower()
        if a in owned or b in owned:
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise ModelError(f"wiring capacitor {words[0]}: value {words[3]!r} is not a number") from None
        if a in nodes and b in nodes:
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


def uncovered(netlist_text, nodes, covered):
    """The devices that reach one of the model's nodes but are in no cut block (instance names):
    each is a part of the circuit that the model would leave out."""
    nodes = {n.lower() for n in nodes}
    missing = []
    for words in flat_lines(netlist_text):
        if words[0][0].lower() != "x":
            continue
        nets, _ = device_nets(words)
        if nodes & set(nets) and words[0].lower() not in covered:
            missing.append(words[0])
    return missing
