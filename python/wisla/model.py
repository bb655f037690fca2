"""The noise and gain model of the Wisla LNA: a noisy linear network solved node by node.

The chain, source to load (cells/wisla.spice and the core):

    e, Rs -- Lg -- Rg -- Cin -- g1 -- M1 (gate) ; M1's source s1 -- Ls -- ground
                              Rb to ground at g1
    M1's drain d1 -- Li -- s2, M2's source ; M2's gate vcas, decoupled to ground
    M2's drain dl: Ld to vdd_rf (ground), Rsh, the bank at its code, the buffer's input
    buffer: dl to rfout, into RL = 50 ohm

Each element is a small-signal admittance stamp, and each noisy element a named noise term:

    Kirchhoff's current law at every node:   Y(w) v = i
    an inductor of Q 10 (ind_q10):          y = 1 / (j w L + R),   R = w0 L / Q    (w0 = 2 pi 5.5 GHz)
    a resistor R at temperature T:          y = 1 / R,             S_i = 4 k T / R
    a passive block at T (Rb, Rsh, Cin,     Y = G + j w C,         S_i = 2 k T (Y + Y^H)   (Twiss)
      the bank, vcas's decoupling)
    a MOS device, terminals (g, d, s):      Y = G + j w C (quasi-static: G holds gm, gmb and gds,
      bulk at ground                        C the capacitances and transcapacitances), and its
                                            drain noise S_id between d and s
    the buffer, ports (dl, rfout):          Y = G + j w C, and its short-circuit noise currents at both
                                            ports with their correlation, C = E[i i^H] (2 x 2): the
                                            tank at Msf's gate sees the part at dl

The source is an EMF e behind Rs, written as a Norton current e / Rs into the input node; Rs and
the load RL are noiseless in the network, and the source's noise at T0 = 290 K is added by formula.
With z_a = [Y^-1]_(out, a), the output voltage per unit current injected at node a (one adjoint
solve, Y^T z = e_out):

    S21  = 2 v_out / e = 2 z_in / Rs                                 (Rs = RL)
    N_s  = |z_in|^2 4 k T0 Re(Ys)                                    (the source's output noise)
    N_k  = h_k^H S_k h_k,  h_k = z at term k's nodes                 (term k's output noise;
                                                                      S_k = E[i i^H]* = C^T)
    F    = 1 + sum_k N_k / N_s,  share_k = N_k / N_s                  (each term's share of F - 1)

The parameters (device matrices, noise densities, block admittances, wiring capacitances) come
from block simulations at the corner (benches/model.py); the equations above are the model's own.

On the core extracted with resistance each block is cut with the routes that carry its current
(python/wisla/blocks.py): the routes' resistance is in its Y, and their noise in its term (Twiss
for a passive block; in the measured short-circuit noise of M1, M2 and the buffer), so the model
needs no node inside a route; its nodes are the core's pins and M1's and M2's gate sub-nodes.

The design's closed forms (closed_forms, beside the network that solves the same chain): each is
the textbook form of one stage, evaluated on the same parameters, so that the bench can print
what the design's hand analysis predicts beside what the network gives.

  Input network (series loop Rs, Lg, Rg, C_in, Ls at resonance):
      Lg + Ls = 1 / (w0^2 C_in)          so C_in = 1 / (w0^2 (Lg + Ls)), the design's own
      Q_in    = 1 / (2 w0 Rs C_in)        the loaded Q with Re(Z_in) = Rs (Rs + Re = 2 Rs)
      Re(Z_in) = wT Ls + R_Lg + Rg + R_Ls = Rs,   wT = gm1 / C_in
      Gm      = i_d1 / e = gm1 Q_in = wT / (2 w0 Rs)             (M1's drain current per EMF)
  Degenerated stage's noise factor (the classic result, e.g. Razavi, RF Microelectronics, low-noise
  amplifiers: the inductively degenerated common-source stage), M1's induced gate noise left out
  as the network leaves it out: at match the drain noise current i_d returns half through Ls
  (i_out = i_d (1 - wT Ls / 2 Rs) = i_d / 2), so
      F_M1 - 1 = gamma gm1 Rs (w0 / wT)^2 (T / T0),     gamma = S_id / (4 k T gm1)
  (gamma is the measured one, the classic gamma/alpha), and each loss in the loop adds
      R / Rs (T / T0) (R_Lg, Rg, R_Ls),   Rb at the gate: |Rs + R_Lg + Rg + j w0 Lg|^2 / (Rb Rs) (T / T0).
  Cascode node (M1's drain d1 of admittance y_d1 = gds1 + j w C_d1, Li, M2's source s2 of
  admittance y_s2 = gs2 + j w C_s2, gs2 = gm2 + gmb2 + gds2, M2's drain at AC ground): the share of
  M1's drain current that reaches M2's channel is
      T_c = gs2 / (y_s2 (1 + y_d1 Z_Li) + y_d1)
  and the s2 capacitance takes |j w C_s2 T_c / gs2| of it. With Li = 0 (d1 and s2 one node)
      T_c = gs2 / (gs2 + j w (C_d1 + C_s2)),   s2's share |w C_s2 / gs2| for w C << gs2.
  A series Li does not change the split at s2 (j w C_s2 : gs2 whatever Li is); it changes what
  reaches s2, through the pi section C_d1, Li, C_s2 (gds1 left out in these two lines):
      Li resonating C_s2 (w0^2 Li C_s2 = 1):        T_c = gs2 / (gs2 (1 - C_d1/C_s2) + j w C_s2)
      the pi's own resonance (w0^2 Li = 1/C_d1 + 1/C_s2):  T_c = -C_s2 / C_d1, real: the leak's phase
                                                     is gone, and M2's noise with it, at a high |Z_d1|
  so resonating C_s2 alone removes the s2 leak only as far as the pi's current gain
  1/(1 - C_d1/C_s2) makes it up; with C_d1 << C_s2 the leak stays |w C_s2 / gs2|.
  M2's noise reaches the output as i_n2 y_src / (gs2 + y_src), y_src = j w C_s2 + y_d1 / (1 + y_d1 Z_Li):
      F_M2 - 1 = S_id2 |y_src / (gs2 + y_src)|^2 / (4 k T0 Rs |Gm T_c|^2)
  Tank and buffer: Rp = 1 / Re(Y_dl + 1/Z_Ld), Asf = |y21 / (y22 + 1/RL)| of the buffer, and
      S21 = 2 Gm T_c Rp Asf
      F_tank - 1 = (T / T0) / (Rp Rs |Gm T_c|^2),   F_buf - 1 = S_v,buf / (4 k T0 Rs |Gm T_c Rp Asf|^2)
  with S_v,buf the buffer's output noise voltage with dl at AC ground.
  (T is the temperature throughout, T_c the cascode's transfer.) figures() gives the network's own
  factors of the same chain (M1's drain current per EMF, |T_c|, the tank's |v_dl / i_d2| and the
  buffer's |v_out / v_dl|), whose product is the solved |S21| / 2.
"""

import json
import math

import numpy as np

from . import node as wisla_node
from .errors import ModelError

BOLTZMANN = 1.380649e-23   # J/K
T0 = 290.0                 # K, the noise figure's reference temperature
F0 = 5.5e9                 # Hz, the band centre, where the inductors' Q is 10
Q_IND = 10.0               # the lumped inductors' Q at F0 (cells/ind_q10.spice)
Z0 = 50.0                  # ohm, source and load


def kelvin(temp_c):
    """Celsius to kelvin."""
    return float(temp_c) + 273.15


def ind_r(l_h):
    """The series resistance of an ind_q10: R = w0 L / Q, the same at every frequency."""
    return 2 * math.pi * F0 * l_h / Q_IND


class Network:
    """A linear network of admittance stamps and named noise terms between named nodes.

    Node "0" is ground. Stamps are (nodes, y(w) -> matrix); a noise term is (name, nodes,
    S(w) -> Hermitian matrix of current spectral densities in A^2/Hz, single-sided).
    """

    def __init__(self, temp_k):
        if not (math.isfinite(temp_k) and temp_k > 0):
            raise ModelError(f"temperature {temp_k!r} K is not a temperature")
        self.temp_k = temp_k
        self.nodes = []
        self.stamps = []
        self.terms = {}

    def _index(self, node):
        if node == "0":
            return None
        if node not in self.nodes:
            self.nodes.append(node)
        return self.nodes.index(node)

    def stamp(self, nodes, y, kind=""):
        """An admittance matrix y(w) between nodes (ground may be one of them)."""
        for node in nodes:
            self._index(node)
        self.stamps.append((tuple(nodes), y, kind))

    def noise(self, name, nodes, s):
        """A named noise term: current sources into `nodes` with spectral density matrix s(w)."""
        if name in self.terms:
            raise ModelError(f"noise term {name} given twice")
        for node in nodes:
            self._index(node)
        self.terms[name] = (tuple(nodes), s)

    # ---- elements ----

    def resistor(self, name, a, b, r, temp_k=None, noisy=True):
        """y = 1/R between a and b; S_i = 4 k T / R (at the network's temperature unless given)."""
        _positive(r, f"{name}: resistance")
        t = self.temp_k if temp_k is None else temp_k
        self.stamp((a, b), lambda w: _two(1 / r))
        if noisy:
            self.noise(name, (a, b), lambda w: _two(4 * BOLTZMANN * t / r))

    def capacitor(self, a, b, c):
        """y = j w C between a and b; noiseless."""
        if not (math.isfinite(c) and c >= 0):
            raise ModelError(f"capacitance {c!r} between {a} and {b}")
        self.stamp((a, b), lambda w: _two(1j * w * c))

    def inductor(self, name, a, b, l_h, r=None):
        """A series L and R (ind_q10 unless r is given); its R's thermal noise as a Norton current,
        S_i = 4 k T Re(y)."""
        _positive(l_h, f"{name}: inductance")
        r = ind_r(l_h) if r is None else r
        t = self.temp_k
        y = lambda w: 1 / (1j * w * l_h + r)  # noqa: E731
        self.stamp((a, b), lambda w: _two(y(w)), kind="inductor")
        if r > 0:
            self.noise(name, (a, b), lambda w: _two(4 * BOLTZMANN * t * y(w).real))

    def vccs(self, out_p, out_n, in_p, in_n, gm):
        """A current gm (v(in_p) - v(in_n)) from out_p to out_n through the element; noiseless."""
        nodes = (out_p, out_n, in_p, in_n)
        m = np.zeros((4, 4), complex)
        m[0, 2], m[0, 3], m[1, 2], m[1, 3] = gm, -gm, -gm, gm
        self.stamp(nodes, lambda w: m)

    def block(self, name, nodes, g, c, passive=True):
        """Y = G + j w C on nodes (each measured against ground). A passive block at the network's
        temperature makes S_i = 2 k T (Y + Y^H); an active one is noiseless here and carries its
        noise as a term of its own."""
        g, c = _matrix(g, len(nodes), f"{name}: G"), _matrix(c, len(nodes), f"{name}: C")
        y = lambda w: g + 1j * w * c  # noqa: E731
        self.stamp(tuple(nodes), y)
        if passive:
            t = self.temp_k
            self.noise(name, tuple(nodes), lambda w: 2 * BOLTZMANN * t * (y(w) + y(w).conj().T))

    def mos(self, name, g, d, s, gmat, cmat, s_id):
        """A MOS device, bulk at ground: Y = G + j w C on (g, d, s), drain noise S_id from d to s."""
        self.block(name, (g, d, s), gmat, cmat, passive=False)
        if not (math.isfinite(s_id) and s_id >= 0):
            raise ModelError(f"{name}: drain noise density {s_id!r}")
        self.noise(name, (d, s), lambda w: _two(s_id))

    # ---- solving ----

    def matrix(self, w, extra=()):
        """The nodal admittance matrix at w, with `extra` (node, admittance) shunts to ground."""
        n = len(self.nodes)
        y = np.zeros((n, n), complex)
        shunts = [((node, "0"), (lambda w, a=a: _two(a)), "") for node, a in extra]
        for nodes, f, _ in list(self.stamps) + shunts:
            m = np.asarray(f(w), complex)
            idx = [self._index(node) for node in nodes]
            for i, ni in enumerate(idx):
                if ni is None:
                    continue
                for j, nj in enumerate(idx):
                    if nj is not None:
                        y[ni, nj] += m[i, j]
        return y

    def transfer(self, w, inp, out, ys, yl):
        """z over every node: the output voltage per unit current injected there, with the
        source admittance ys at inp and the load yl at out."""
        y = self.matrix(w, extra=[(inp, ys), (out, yl)])
        e = np.zeros(len(self.nodes))
        e[self._index(out)] = 1
        try:
            z = np.linalg.solve(y.T, e)
        except np.linalg.LinAlgError:
            raise ModelError(f"the network is singular at {w / 2 / math.pi:.6g} Hz") from None
        return {node: z[i] for i, node in enumerate(self.nodes)} | {"0": 0j}

    def voltages(self, w, inp, out, ys, yl):
        """Every node's voltage for an EMF of 1 V behind the source admittance ys at inp (its Norton
        current ys), the load yl at out."""
        y = self.matrix(w, extra=[(inp, ys), (out, yl)])
        i = np.zeros(len(self.nodes), complex)
        i[self._index(inp)] = ys
        try:
            v = np.linalg.solve(y, i)
        except np.linalg.LinAlgError:
            raise ModelError(f"the network is singular at {w / 2 / math.pi:.6g} Hz") from None
        return {node: v[k] for k, node in enumerate(self.nodes)} | {"0": 0j}

    def output_noise(self, w, z):
        """{term: N_k}: each term's noise power density at the output, h^H S h."""
        result = {}
        for name, (nodes, s) in self.terms.items():
            h = np.array([z[node] for node in nodes])
            result[name] = float(np.real(h.conj() @ np.asarray(s(w), complex) @ h))
        return result

    def solve(self, f, inp, out, rs=Z0, rl=Z0, ys=None):
        """NF, S21, each term's share of F - 1 and the input impedance at frequency f.

        ys: the source admittance (default 1/rs); the EMF's gain S21 is for a real rs = rl.
        """
        w = 2 * math.pi * f
        ys = 1 / rs if ys is None else ys
        z = self.transfer(w, inp, out, ys, 1 / rl)
        n_s = abs(z[inp]) ** 2 * 4 * BOLTZMANN * T0 * ys.real
        if not n_s > 0:
            raise ModelError(f"no gain from {inp} to {out} at {f:.6g} Hz")
        shares = {name: n / n_s for name, n in self.output_noise(w, z).items()}
        f_factor = 1 + sum(shares.values())
        return {
            "f": f,
            "nf_db": 10 * math.log10(f_factor),
            "s21": 2 * z[inp] / rs,
            "shares": shares,
            "zin": self.zin(w, inp, out, rl),
        }

    def zin(self, w, inp, out, rl=Z0):
        """The impedance looking into inp with the load at out and no source."""
        y = self.matrix(w, extra=[(out, 1 / rl)])
        e = np.zeros(len(self.nodes))
        e[self._index(inp)] = 1
        try:
            return complex(np.linalg.solve(y, e)[self._index(inp)])
        except np.linalg.LinAlgError:
            raise ModelError("the network is singular seen from its input") from None

    def input_q(self, f, inp, out, rs=Z0, rl=Z0):
        """The loaded Q of the series input resonance: Q = w (dX_in/dw) / (2 (Rs + R_in)).

        For a series R, L, C at resonance dX/dw = 2 L, so Q = w0 L / (Rs + R)."""
        w = 2 * math.pi * f
        dw = w * 1e-4
        slope = (self.zin(w + dw, inp, out, rl).imag - self.zin(w - dw, inp, out, rl).imag) / (2 * dw)
        return w * slope / (2 * (rs + self.zin(w, inp, out, rl).real))

    def noise_parameters(self, f, inp, out, rl=Z0, z0=Z0):
        """Fmin, Rn and the optimum source reflection at f.

        F(Ys) = Fmin + (Rn / Gs) |Ys - Yopt|^2 holds exactly for a linear noisy two-port; with
        a = Fmin - 2 Rn Gopt, b = Rn, c = -2 Rn Bopt, d = Rn |Yopt|^2 it is linear:
            F Gs = a Gs + b (Gs^2 + Bs^2) + c Bs + d,
        solved over source admittances around 1/z0."""
        y0 = 1 / z0
        points = [y0 * (g + 1j * b) for g in (0.5, 1.0, 2.0) for b in (-1.0, 0.0, 1.0)]
        rows, rhs = [], []
        for ys in points:
            factor = 10 ** (self.solve(f, inp, out, rl=rl, ys=ys)["nf_db"] / 10)
            rows.append([ys.real, abs(ys) ** 2, ys.imag, 1.0])
            rhs.append(factor * ys.real)
        (a, b, c, d), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
        if not b > 0:
            raise ModelError(f"the noise parameters do not fit (Rn = {b!r})")
        b_opt = -c / (2 * b)
        g_opt = math.sqrt(max(d / b - b_opt ** 2, 0.0))
        y_opt = g_opt + 1j * b_opt
        f_min = a + 2 * b * g_opt
        gamma = (y0 - y_opt) / (y0 + y_opt)
        return {"fmin_db": 10 * math.log10(f_min), "rn_ohm": float(b), "y_opt": complex(y_opt),
                "gamma_opt": complex(gamma)}

    def self_admittance(self, node, f=F0, without_inductors=True):
        """Y_nn: the admittance at a node with every other node held at ground, by default
        without the inductors' stamps (its capacitance is Im(Y_nn) / w)."""
        stamps = self.stamps
        if without_inductors:
            self.stamps = [s for s in stamps if s[2] != "inductor"]
        try:
            y = self.matrix(2 * math.pi * f)
        finally:
            self.stamps = stamps
        return complex(y[self._index(node), self._index(node)])


# ---- the LNA built from its parameters ----

# Each block's nodes in the chain, in the order of its parameter matrices.
BLOCK_NODES = {
    "m1": ("g1", "d1", "s1"),
    "m2": ("vcas", "dl", "s2"),
    "cin": ("rfg", "g1"),
    "rb": ("g1",),
    "rsh": ("dl",),
    "vcas": ("vcas",),
    "buffer": ("dl", "out"),
}
SIGNAL_NODES = ("rfg", "g1", "s1", "d1", "s2", "dl", "vcas")
TERMS = ("lg", "rg", "cin", "rb", "m1", "ls", "li", "m2", "vcas", "ld", "rsh", "bank", "buffer")


class Parameters:
    """The model's parameters at one corner, read from the block simulations' record (a dict,
    or JSON); every field is checked, and a missing or garbled one raises ModelError."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("the parameters are not a mapping")
        self.corner = str(_field(data, "corner"))
        self.temp_k = kelvin(_number(data, "temp_c"))
        self.l = {name: _positive(_number(data, f"{name}_h"), f"{name}_h") for name in ("lg", "ls", "li", "ld")}
        self.rg = _positive(_number(data, "rg_ohm"), "rg_ohm")
        blocks = _field(data, "blocks")
        if not isinstance(blocks, dict):
            raise ModelError("blocks is not a mapping")
        self.blocks = {}
        for name, nodes in BLOCK_NODES.items():
            block = _field(blocks, name, "blocks")
            self.blocks[name] = {"g": _matrix(_field(block, "g", name), len(nodes), f"{name}.g"),
                                 "c": _matrix(_field(block, "c", name), len(nodes), f"{name}.c")}
            if name in ("m1", "m2"):
                self.blocks[name]["s_id"] = _nonnegative(_number(block, "s_id", name), f"{name}.s_id")
            if name == "buffer":
                self.blocks[name]["s_ports"] = _correlation(_field(block, "s_ports", name), 2, "buffer.s_ports")
        bank = _field(blocks, "bank", "blocks")
        if not isinstance(bank, dict) or sorted(bank) != [str(k) for k in range(8)]:
            raise ModelError(f"blocks.bank must hold codes 0 to 7, has {sorted(bank) if isinstance(bank, dict) else bank!r}")
        self.bank = {int(k): {"g": _matrix(_field(v, "g", f"bank {k}"), 1, f"bank {k}.g"),
                              "c": _matrix(_field(v, "c", f"bank {k}"), 1, f"bank {k}.c")} for k, v in bank.items()}
        wiring = _field(data, "wiring_f")
        if not isinstance(wiring, dict):
            raise ModelError("wiring_f is not a mapping")
        self.wiring = {}
        for key, value in wiring.items():
            nodes = key.split("-")
            if len(nodes) > 2 or any(n not in SIGNAL_NODES for n in nodes):
                raise ModelError(f"wiring_f: {key!r} is not a signal node or a pair of them")
            self.wiring[tuple(nodes)] = _nonnegative(_as_float(value, f"wiring_f.{key}"), f"wiring_f.{key}")

    @classmethod
    def from_json(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except FileNotFoundError:
            raise ModelError(f"no model parameters at {path}") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        return cls(data)


def lna(p, tf):
    """The LNA's network at bank code tf: nodes in (the source side of Lg), a (between Lg and
    M1's gate resistance), rfg, g1, s1, d1, s2, vcas, dl, out (rfout)."""
    if tf not in p.bank:
        raise ModelError(f"bank code {tf!r} has no parameters")
    net = Network(p.temp_k)
    b = p.blocks
    net.inductor("lg", "in", "a", p.l["lg"])                      # Lg, Q 10
    net.resistor("rg", "a", "rfg", p.rg)                          # M1's gate resistance
    net.block("cin", BLOCK_NODES["cin"], b["cin"]["g"], b["cin"]["c"])
    net.block("rb", BLOCK_NODES["rb"], b["rb"]["g"], b["rb"]["c"])
    net.mos("m1", *BLOCK_NODES["m1"], b["m1"]["g"], b["m1"]["c"], b["m1"]["s_id"])
    net.inductor("ls", "s1", "0", p.l["ls"])
    net.inductor("li", "d1", "s2", p.l["li"])
    net.mos("m2", *BLOCK_NODES["m2"], b["m2"]["g"], b["m2"]["c"], b["m2"]["s_id"])
    net.block("vcas", BLOCK_NODES["vcas"], b["vcas"]["g"], b["vcas"]["c"])
    net.inductor("ld", "dl", "0", p.l["ld"])                      # vdd_rf is AC ground
    net.block("rsh", BLOCK_NODES["rsh"], b["rsh"]["g"], b["rsh"]["c"])
    net.block("bank", ("dl",), p.bank[tf]["g"], p.bank[tf]["c"])
    net.block("buffer", BLOCK_NODES["buffer"], b["buffer"]["g"], b["buffer"]["c"], passive=False)
    s_ports = b["buffer"]["s_ports"].conj()                       # E[i i^H] of (dl, out), as h^H S h takes it
    net.noise("buffer", ("dl", "out"), lambda w: s_ports)
    for nodes, c in p.wiring.items():                             # the drawn wiring, noiseless
        net.capacitor(nodes[0], nodes[1] if len(nodes) == 2 else "0", c)
    return net


def figures(p, tf, f=F0):
    """The model's figures at one bank code: NF, S21, S11, input Q, each term's share of F - 1,
    the node capacitances at d1, s2 and dl, and the tank's parallel R and C at dl."""
    net = lna(p, tf)
    result = net.solve(f, "in", "out")
    zin = result["zin"]
    w = 2 * math.pi * f
    y_self = {node: net.self_admittance(node, f) for node in ("d1", "s2", "dl")}
    caps = {node: y.imag / w for node, y in y_self.items()}
    y_ld = 1 / (1j * w * p.l["ld"] + ind_r(p.l["ld"]))
    tank_y = y_self["dl"] + y_ld
    return {
        "nf_db": result["nf_db"],
        "s21_db": 20 * math.log10(abs(result["s21"])),
        "zin": zin,
        **chain(p, net, f),
        "s11_db": 20 * math.log10(abs((zin - Z0) / (zin + Z0))),
        "input_q": net.input_q(f, "in", "out"),
        "shares": {name: result["shares"].get(name, 0.0) for name in TERMS},
        "c_d1_f": caps["d1"], "c_s2_f": caps["s2"], "c_dl_f": caps["dl"],
        "tank_r_ohm": 1 / tank_y.real,
        "tank_c_f": caps["dl"],
        "tank_f0_hz": 1 / (2 * math.pi * math.sqrt(p.l["ld"] * caps["dl"])),
    }


def chain(p, net, f=F0):
    """The network's own factors of S21 / 2 at f: M1's drain current per EMF (gm_in), the share of
    it in M2's drain (cascode_t), the tank's |v_dl / i_d2| (z_dl) and the buffer's |v_out / v_dl|."""
    w = 2 * math.pi * f
    v = net.voltages(w, "in", "out", 1 / Z0, 1 / Z0)
    current = lambda name: (p.blocks[name]["g"] + 1j * w * p.blocks[name]["c"])[1] @ np.array(  # noqa: E731
        [v[n] for n in BLOCK_NODES[name]])
    i_d1, i_d2 = current("m1"), current("m2")
    return {"gm_in_s": abs(i_d1), "cascode_t": abs(i_d2 / i_d1), "z_dl_ohm": abs(v["dl"] / i_d2),
            "asf": abs(v["out"] / v["dl"])}


def sweep(p, tf, freqs):
    """NF (dB) and S21 (dB) of the model over freqs at bank code tf."""
    net = lna(p, tf)
    nf, s21 = [], []
    for f in freqs:
        r = net.solve(float(f), "in", "out")
        nf.append(r["nf_db"])
        s21.append(20 * math.log10(abs(r["s21"])))
    return np.array(nf), np.array(s21)


def noise_parameters(p, tf, f=F0):
    """Fmin, Rn and the optimum source reflection (50 ohm) at f, bank code tf."""
    return lna(p, tf).noise_parameters(f, "in", "out")


# ---- the design's closed forms (module header) ----

def input_capacitance(l_total, f0=F0):
    """C_in = 1 / (w0^2 (Lg + Ls)): the capacitance that the input loop resonates at f0."""
    _positive(l_total, "Lg + Ls")
    return 1 / ((2 * math.pi * f0) ** 2 * l_total)


def input_q(c_in, rs=Z0, f0=F0):
    """Q_in = 1 / (2 w0 Rs C_in): the matched loop's Q (Re(Z_in) = Rs)."""
    _positive(c_in, "C_in")
    return 1 / (2 * 2 * math.pi * f0 * rs * c_in)


def degeneration(wt, losses, rs=Z0):
    """The Ls that makes Re(Z_in) = wT Ls + losses equal to Rs: Ls = (Rs - losses) / wT."""
    _positive(wt, "wT")
    return (rs - losses) / wt


def nf_degenerated(gamma, gm, wt, rs=Z0, f0=F0, temp_k=T0):
    """F - 1 of the matched degenerated stage's drain noise, induced gate noise left out:
    gamma gm Rs (w0 / wT)^2 (T / T0)."""
    _positive(wt, "wT")
    return gamma * gm * rs * (2 * math.pi * f0 / wt) ** 2 * temp_k / T0


def loop_loss_share(r, rs=Z0, temp_k=T0):
    """F - 1 of a resistance r in series in the input loop: r / Rs (T / T0)."""
    return r / rs * temp_k / T0


def shunt_share(r_shunt, z_source, rs=Z0, temp_k=T0):
    """F - 1 of a resistor from the gate to ground behind the source side z_source (Rs, Lg, Rg in
    series): its noise current makes a loop voltage i_n z_source, so |z_source|^2 / (R Rs) (T / T0)."""
    _positive(r_shunt, "shunt resistance")
    return abs(z_source) ** 2 / (r_shunt * rs) * temp_k / T0


def cascode_transfer(gs2, y_s2, y_d1, z_li):
    """T: the share of M1's drain current that reaches M2's channel through y_d1 (at d1), Li (z_li)
    and y_s2 (at s2, gs2 its channel's part): T = gs2 / (y_s2 (1 + y_d1 z_li) + y_d1)."""
    return gs2 / (y_s2 * (1 + y_d1 * z_li) + y_d1)


def cascode_noise_fraction(gs2, y_s2, y_d1, z_li):
    """The share of M2's drain noise current that reaches the output: y_src / (gs2 + y_src), with
    y_src = (y_s2 - gs2) + y_d1 / (1 + y_d1 z_li), the admittance at s2 beside M2's channel."""
    y_src = (y_s2 - gs2) + y_d1 / (1 + y_d1 * z_li)
    return y_src / (gs2 + y_src)


def output_share(s_out, gm_total, rs=Z0):
    """F - 1 of an output noise current density s_out (A^2/Hz) against the source's, |Gm|^2 4 k T0 Rs
    (gm_total: the output current per EMF)."""
    return s_out / (abs(gm_total) ** 2 * 4 * BOLTZMANN * T0 * rs)


def s21_closed(gm, t, rp, asf):
    """S21 = 2 Gm T Rp Asf (magnitude): the EMF's gain is twice the output voltage."""
    return 2 * abs(gm * t) * rp * abs(asf)


def closed_forms(p, tf, f=F0):
    """The design's closed forms on the model's parameters at bank code tf (module header)."""
    net = lna(p, tf)
    w, t = 2 * math.pi * f, p.temp_k
    m1, m2, buf = p.blocks["m1"], p.blocks["m2"], p.blocks["buffer"]
    gm1 = m1["g"][1, 0]                                       # drain current per gate voltage
    gs2 = -m2["g"][1, 2]                                      # M2's drain current per source voltage
    c_in = input_capacitance(p.l["lg"] + p.l["ls"], f)
    q_in, wt = input_q(c_in, Z0, f), gm1 / c_in
    r = {name: ind_r(p.l[name]) for name in ("lg", "ls", "li", "ld")}
    losses = r["lg"] + p.rg + r["ls"]
    gm = wt / (2 * w * Z0)
    y_s2, y_d1 = net.self_admittance("s2", f), net.self_admittance("d1", f)
    z_li = lambda li: 1j * w * li + ind_r(li)  # noqa: E731
    t_li = cascode_transfer(gs2, y_s2, y_d1, z_li(p.l["li"]))
    li_res = wisla_node.resonant_inductance(y_s2.imag / w, f)
    y_dl = net.self_admittance("dl", f) + 1 / (1j * w * p.l["ld"] + r["ld"])
    rp = 1 / y_dl.real
    ybuf = buf["g"] + 1j * w * buf["c"]
    asf = abs(ybuf[1, 0] / (ybuf[1, 1] + 1 / Z0))
    s_v_buf = buf["s_ports"][1, 1].real / abs(ybuf[1, 1] + 1 / Z0) ** 2
    g_out = gm * t_li
    transfers = {"": t_li, "_li0": cascode_transfer(gs2, y_s2, y_d1, 0),
                 "_res_s2": cascode_transfer(gs2, y_s2, y_d1, z_li(li_res))}
    shares = {
        "loop": loop_loss_share(losses, Z0, t),
        "rb": shunt_share(1 / p.blocks["rb"]["g"][0, 0], Z0 + r["lg"] + p.rg + 1j * w * p.l["lg"], Z0, t),
        "m1": nf_degenerated(m1["s_id"] / (4 * BOLTZMANN * t * gm1), gm1, wt, Z0, f, t),
        "m2": output_share(m2["s_id"] * abs(cascode_noise_fraction(gs2, y_s2, y_d1, z_li(p.l["li"]))) ** 2, g_out),
        "tank": output_share(4 * BOLTZMANN * t / rp, g_out),
        "buffer": output_share(s_v_buf / rp ** 2 / asf ** 2, g_out),
    }
    return {
        "c_in_f": c_in, "q_in": q_in, "wt": wt, "ls_h": degeneration(wt, losses), "re_ohm": wt * p.l["ls"] + losses,
        "gm_s": gm, "li_res_s2_h": li_res,
        **{f"cascode_t{key}": abs(tk) for key, tk in transfers.items()},
        **{f"s2_leak{key}": abs(y_s2.imag * tk / gs2) for key, tk in transfers.items()},   # |j w C_s2 T / gs2|
        "rp_ohm": rp, "asf": asf, "shares": shares,
        "nf_db": 10 * math.log10(1 + sum(shares.values())),
        "s21_db": 20 * math.log10(s21_closed(gm, t_li, rp, asf)),
    }


# ---- checks ----

def _two(y):
    return np.array([[y, -y], [-y, y]], complex)


def _field(data, key, where="parameters"):
    if not isinstance(data, dict) or key not in data:
        raise ModelError(f"{where}: missing {key}")
    return data[key]


def _as_float(value, what):
    if isinstance(value, bool):
        raise ModelError(f"{what}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ModelError(f"{what}: {value!r} is not finite")
    return number


def _number(data, key, where="parameters"):
    return _as_float(_field(data, key, where), f"{where}.{key}")


def _positive(value, what):
    if not (math.isfinite(value) and value > 0):
        raise ModelError(f"{what}: {value!r} is not positive")
    return value


def _nonnegative(value, what):
    if not (math.isfinite(value) and value >= 0):
        raise ModelError(f"{what}: {value!r} is negative or not finite")
    return value


def _correlation(value, n, what):
    """A correlation matrix of noise currents, {"re": n x n, "im": n x n} in A^2/Hz: Hermitian,
    with a non-negative diagonal and each correlation within Cauchy-Schwarz's bound."""
    if not isinstance(value, dict):
        raise ModelError(f"{what}: not a mapping of re and im")
    m = _matrix(_field(value, "re", what), n, f"{what}.re") + 1j * _matrix(_field(value, "im", what), n, f"{what}.im")
    scale = max(abs(m).max(), 1e-300)
    if abs(m - m.conj().T).max() > 1e-6 * scale:
        raise ModelError(f"{what}: not Hermitian")
    d = m.diagonal().real
    if (d < 0).any():
        raise ModelError(f"{what}: a negative density on its diagonal")
    for i in range(n):
        for j in range(i + 1, n):
            if abs(m[i, j]) ** 2 > d[i] * d[j] * (1 + 1e-6) + (1e-9 * scale) ** 2:
                raise ModelError(f"{what}: correlation ({i}, {j}) over the bound of its densities")
    return m


def _matrix(value, n, what):
    try:
        m = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{what}: not a matrix of numbers") from None
    if m.shape != (n, n):
        raise ModelError(f"{what}: shape {m.shape}, expected ({n}, {n})")
    if not np.isfinite(m).all():
        raise ModelError(f"{what}: holds a NaN or an infinity")
    return m
