"""Each half of the LNA as polynomials in its node voltages, and the linear network.

Sign convention: every current is the current flowing INTO lna at a node, as a
function of the deviations of the node voltages from the operating point. One
half (p shown; n mirrored) has six nodes: its pin (v), its mirror gate gp (g),
where M1's drain current meets the diode M2 and the gates of M3 and M4, its
output (o), and the gates c_1, c_2, c_3 of M5's three slices, g5p_s1..s3, each
behind its own C5. At DC, to fifth order (model/blocks.py's sweeps):

    pin     i_pin(v, g, o)     M1's source current leaves lna at the pin and
                               falls as v rises (Vgs1 = vbcg - v): + gm1 v
    gate    i_gate(v, g, o)    M1 draws its current from gp, the diode M2
                               supplies it: - gm1 v + g_d g  (g_d: the diode)
    other   i_other(v, g, o)   M3's copy into the OTHER pin: + N_PF g_d g
    output  i_out(v, g, o)     M4's copy and the output's own conductance:
                               + N_G g_d g + g_o o
    cs      sum_k i_cs,k(c_k, o)   slice k of M5 sinks from the output:
                               + gm5,k c_k;  gm5 = gm5,1 + gm5,2 + gm5,3
    cross   i_x(o, o')         the devices between the outputs o and o'
                               (the other half's): the dummy loads of the off
                               slices, 510 ohm, an NMOS switch, 510 ohm, on in
                               mid and low mode; R_L's common node cmo

The CS term is a sum over the slices, exactly: no device has terminals on
two CS gates, so with the output held (every sweep holds it) the output's
current has no term in c_k c_l, and each slice's sweep (its gate with the
output, the others held) gives its i_cs,k, whose terms in c_k enter once (the
terms in o alone come from the mirror-gate sweep). In a lower gain mode an off
slice's gate sits at 0 V, its M5 off: its i_cs,k is M5's leakage, about 0,
and its node stays, with its C5 on the pin and its C_N on the other output in
the network below. The three gates are not merged into one: their voltages
v(c_k) = v . C5,k / (C5,k + Cgs5,k + C_N,k ...) differ with the draw's C5
and Cgs5 and, in a lower mode, with the off slice's Cgs5 at 0 V, so one node
would be exact only where they are equal.

The cross term is the output's current from a sweep of both outputs (the
rest held), its terms in o' (of order 2 and up; the terms in o alone come
from the mirror-gate sweep): exact where no device that sees both outputs
also sees a pin, a mirror gate or a CS gate nonlinearly (C_N, a MIM from each
CS gate to the other output, is linear). The dummy loads' switch is such a
device: in mid mode, with a linear resistor in its place, the transistors'
IIP2 of a draw at tt rose by 0.8 dB and the model's without this term by
0.2 dB (doc/notes/model-modes.md).

With the gate free (i_gate = 0), g = gm1 v / g_d and the pin sees gm1, the
other pin N_PF gm1 and the output N_G gm1 + gm5: the differential input is
matched when gm1 (1 - N_PF) Rs = 1 (Zin,dm = 1/(gm1 (1 - N_PF)) a half), and
M1's channel noise and distortion cancel at the output when gm5 = gm1 N_G
(architecture, "One half"; DR5). The linear, frequency-dependent part (the gp
pole, C5's divider, the pins' and outputs' capacitance, the CM loop and C_cm)
is the measured node admittance matrix (`Network`); the terms of order 2 and
up of the polynomials enter the harmonic balance as currents injected at the
nodes (model/hb.py), so the mirror's own distortion, which the diode and M4
cancel at DC, is left as far uncancelled at RF as gp's capacitance leaves it.
The devices' charge is nonlinear too: each node's capacitance to every node,
C_ij, moves with the node voltages (`Charge`, from AC at offset operating
points), and its charge beyond the linear one enters as d/dt of it.
"""

from __future__ import annotations

from dataclasses import dataclass
from itertools import product

import numpy as np

from rfmeas.post import R_HALF

from .blocks import (DELTA_Q, DELTA_Q1, F_Q, GATES5, NODES, SPAN_G, SPAN_G5, SPAN_OUT, SPAN_PIN,
                     BlockData)

ORDER = 5
FIT_ORDER = 7            # the sweeps are fitted to seventh order and the model keeps
                         # fifth: the higher terms keep the span's curvature out of
                         # the low coefficients (fifth alone misses by 1e-4 of the
                         # span, seventh by under 1e-5; a miss above 1e-4 fails)
RS_HALF = R_HALF         # ohm: a half of the 100 ohm differential source
# node indices of each half: its pin, the other pin, its output, its mirror
# gate, and its CS gates (one a slice of M5)
HALF_NODES = {h: (NODES.index(f"in{h}"), NODES.index("inn" if h == "p" else "inp"),
                  NODES.index(f"out{h}"), NODES.index(f"g{h}"),
                  tuple(NODES.index(g) for g in GATES5[h])) for h in "pn"}
N_NODES = len(NODES)


@dataclass
class Poly:
    """sum c[e] prod x_i^e_i over exponent tuples e, total degree <= ORDER."""
    c: dict

    def __call__(self, *x):
        x = [np.asarray(a, float) for a in x]
        out = np.zeros(np.broadcast(*x).shape)
        for e, k in self.c.items():
            if k:
                term = k
                for xi, ei in zip(x, e):
                    if ei:
                        term = term * xi ** ei
                out = out + term
        return out

    def keep(self, rule) -> "Poly":
        """The terms whose exponents e satisfy rule(e)."""
        return Poly({e: k for e, k in self.c.items() if rule(e)})

    def nonlinear(self) -> "Poly":
        return self.keep(lambda e: sum(e) >= 2)

    def d(self, i: int) -> float:
        """The first-order coefficient in variable i."""
        e = tuple(1 if j == i else 0 for j in range(len(next(iter(self.c)))))
        return self.c.get(e, 0.0)

    @staticmethod
    def of(nvar: int, terms: dict) -> "Poly":
        """From {exponent tuple: coefficient} (synthetic halves)."""
        c = {e: 0.0 for e in product(range(ORDER + 1), repeat=nvar) if sum(e) <= ORDER}
        c.update(terms)
        return Poly(c)


def fit(xs, z, spans, order: int = FIT_ORDER) -> Poly:
    """Least-squares fit of z(x_1..x_n) by a polynomial of total degree <= order
    (and, in each variable, below its count of distinct points), in x_i / span_i
    for conditioning; the terms to ORDER are returned."""
    caps = [len(np.unique(np.round(np.asarray(x) / s, 3))) - 1 for x, s in zip(xs, spans)]
    xs = [np.asarray(x) / s for x, s in zip(xs, spans)]
    terms = [e for e in product(*[range(min(order, c) + 1) for c in caps]) if sum(e) <= order]
    a = np.stack([np.prod([x ** k for x, k in zip(xs, e)], axis=0) for e in terms], axis=1)
    coef, *_ = np.linalg.lstsq(a, np.asarray(z), rcond=None)
    resid = np.asarray(z) - a @ coef
    scale = np.max(np.abs(z - np.mean(z))) or 1.0
    if np.max(np.abs(resid)) > 1e-4 * scale:
        raise ValueError(f"the sweep's fit misses it by {np.max(np.abs(resid)):.3g} "
                         f"of {scale:.3g}: the span is too wide for the polynomial")
    c = {e: 0.0 for e in product(range(ORDER + 1), repeat=len(xs)) if sum(e) <= ORDER}
    c.update({e: k / np.prod([s ** ei for s, ei in zip(spans, e)])
              for e, k in zip(terms, coef) if sum(e) <= ORDER})
    return Poly(c)


def joined(vg: Poly, go: Poly) -> Poly:
    """A node's current in (v, g, o) from a fit in (v, g) at o = 0 and one in
    (g, o) at v = 0: the terms with o come from the second. Exact where no
    device sees both v and o (a pin and an output)."""
    c = {(i, j, 0): k for (i, j), k in vg.c.items()}
    c.update({(0, j, k): x for (j, k), x in go.c.items() if k >= 1})
    return Poly.of(3, c)


@dataclass
class Half:
    """One half's polynomials: currents into lna, in (v, g, o); cs, one a
    slice of M5, each in (c_k, o); cross, the output's in (o, o'), o' the
    other half's output (None: no device between the outputs)."""
    pin: Poly
    gate: Poly
    other: Poly
    out: Poly
    cs: tuple
    cross: Poly | None = None

    def _free_gate(self) -> float:
        """dg/dv with the gate free (i_gate = 0)."""
        return -self.gate.d(0) / self.gate.d(1)

    def _through(self, p: Poly) -> float:
        return p.d(0) + p.d(1) * self._free_gate()

    @property
    def gm1(self) -> float:
        return self._through(self.pin)

    @property
    def n_pf(self) -> float:
        return self._through(self.other) / self.gm1

    @property
    def n_g(self) -> float:
        return self._through(self.out) / self.gm1

    @property
    def gm5(self) -> float:
        return sum(p.d(0) for p in self.cs)

    @property
    def g_out(self) -> float:
        return self.out.d(2)

    def match(self, rs: float = RS_HALF) -> float:
        """gm1 (1 - N_PF) Rs: 1 at the differential match (DR1)."""
        return self.gm1 * (1 - self.n_pf) * rs

    def cancel(self) -> float:
        """gm5 / (gm1 N_G): 1 where M1's noise and distortion cancel (DR5)."""
        return self.gm5 / (self.gm1 * self.n_g)


@dataclass
class Charge:
    """The nodes' nonlinear charge. Each capacitance C_ij = Im(Y_ij)/w at F_Q,
    at the operating point and at offset ones (blocks.offsets), expanded as

        C_ij(v) = c0_ij + sum_k a_ijk v_k + 1/2 sum_kl b_ijkl v_k v_l

    (b only where the two-node moves were run, for IIP3; zero for IIP2, whose
    runs move each node one way alone). Integrated along the ray from the operating point, the charge
    beyond the linear one is

        q_i(v) = 1/2 sum_jk a_ijk v_j v_k + 1/6 sum_jkl b_ijkl v_j v_k v_l
    """
    a: np.ndarray
    b: np.ndarray

    def nonlinear(self, v: np.ndarray) -> np.ndarray:
        """q(v) - C0 v for samples v (time, node)."""
        q = 0.5 * np.einsum("ijk,tj,tk->ti", self.a, v, v)
        if np.any(self.b):
            q += np.einsum("ijkl,tj,tk,tl->ti", self.b, v, v, v) / 6
        return q

    @staticmethod
    def none() -> "Charge":
        return Charge(np.zeros((N_NODES,) * 3), np.zeros((N_NODES,) * 4))


@dataclass
class Network:
    """The linear lna at its twelve nodes (NODES) on the grid k*df, DC first:
    y[k], the currents into lna per volt at each node (the others held at AC
    ground); and the nodes' nonlinear charge."""
    freqs: np.ndarray
    y: np.ndarray
    charge: Charge

    @property
    def df(self) -> float:
        return float(self.freqs[1])

    def index(self, f: float) -> int:
        k = int(round(f / self.df))
        if k >= len(self.freqs) or abs(k * self.df - f) > 1e-6 * self.df:
            raise ValueError(f"{f:g} Hz is not on the network's grid (df {self.df:g}, "
                             f"up to {self.freqs[-1]:g} Hz)")
        return k

    def y_at(self, f) -> np.ndarray:
        """Y at frequencies between the grid's points, each entry interpolated
        linearly (the grid's 5 to 50 MHz steps against poles near 1 GHz and up)."""
        f = np.atleast_1d(np.asarray(f, float))
        if f.min() < 0 or f.max() > self.freqs[-1]:
            raise ValueError(f"{f.min():g}..{f.max():g} Hz lies off the grid 0..{self.freqs[-1]:g} Hz")
        n = self.y.shape[1]
        flat = self.y.reshape(len(self.freqs), -1)
        out = np.stack([np.interp(f, self.freqs, col.real) + 1j * np.interp(f, self.freqs, col.imag)
                        for col in flat.T], axis=-1)
        return out.reshape(len(f), n, n)


def _admittance(v, i):
    """Y = I V^-1, the excitations along the last axis."""
    return np.asarray(i) @ np.linalg.inv(np.asarray(v))


def network_from(data: BlockData) -> Network:
    """Y over the twelve node excitations at each frequency, and the charge."""
    y = _admittance(np.stack(data.ac_v, axis=-1), np.stack(data.ac_i, axis=-1))
    w = 2 * np.pi * F_Q
    cap = {tag: y.imag / w for tag, y in data.q_y.items()}
    c0 = cap["0"]
    a = np.zeros((N_NODES,) * 3)
    b = np.zeros((N_NODES,) * 4)
    central = all(node + "d" in cap for node in NODES)
    pairs = [tuple(NODES.index(n) for n in tag.split("+")) for tag in cap if "+" in tag]
    for k, node in enumerate(NODES):
        if central:
            a[:, :, k] = (cap[node + "u"] - cap[node + "d"]) / (2 * DELTA_Q)
        else:
            a[:, :, k] = (cap[node + "u"] - c0) / DELTA_Q1
    # the third order only where the two-node moves were run: the diagonal
    # alone misstates a capacitance between two nodes that move together
    # (C5's plates, a gate and its source) and made IIP3 5 dB low at tt
    for k in sorted({k for pair in pairs for k in pair}):
        b[:, :, k, k] = (cap[NODES[k] + "u"] + cap[NODES[k] + "d"] - 2 * c0) / DELTA_Q ** 2
    for ka, kb in pairs:
        mixed = (cap[NODES[ka] + "+" + NODES[kb]] - cap[NODES[ka] + "u"] - cap[NODES[kb] + "u"] + c0) / DELTA_Q ** 2
        b[:, :, ka, kb] = b[:, :, kb, ka] = mixed
    return Network(data.freqs, y, Charge(a, b))


def halves_from(data: BlockData) -> dict:
    """Each half's polynomials from the DC sweeps (model/blocks.py)."""
    out = {}
    for h, (a, b, c, g, c5s) in HALF_NODES.items():
        sa, sc = data.dc[f"a{h}"], data.dc[f"c{h}"]
        polys = {}
        for name, k in (("pin", a), ("gate", g), ("other", b), ("out", c)):
            vg = fit([sa[NODES[a]], sa[NODES[g]]], sa[f"i_{NODES[k]}"], (SPAN_PIN, SPAN_G))
            go = fit([sc[NODES[g]], sc[NODES[c]]], sc[f"i_{NODES[k]}"], (SPAN_G, SPAN_OUT))
            polys[name] = joined(vg, go)
        cs = []
        for k, c5 in enumerate(c5s, 1):
            sb = data.dc[f"b{h}_s{k}"]
            cs.append(fit([sb[NODES[c5]], sb[NODES[c]]], sb[f"i_{NODES[c]}"], (SPAN_G5, SPAN_OUT)))
        sd, o2 = data.dc["d"], NODES[HALF_NODES["n" if h == "p" else "p"][2]]
        cross = fit([sd[NODES[c]], sd[o2]], sd[f"i_{NODES[c]}"], (SPAN_OUT, SPAN_OUT))
        out[h] = Half(**polys, cs=tuple(cs), cross=cross)
    return out


def half_errors(halves: dict) -> dict:
    """Half-to-half errors, percent of the mean: gm1, N_PF, N_G, gm5, g_out."""
    p, n = halves["p"], halves["n"]
    out = {}
    for name in ("gm1", "n_pf", "n_g", "gm5", "g_out"):
        a, b = getattr(p, name), getattr(n, name)
        out[name] = 200 * (a - b) / (a + b)
    return out


EVEN = (1 / 3, 1 / 3, 1 / 3)        # the slices' shares of gm5, all three on
MID = (0.5, 0.5, 0.0)               # two on (mid mode), the third off


def ideal_network(freqs, gm1: float, n_pf: float, n_g: float, gm5: float, r_l: float,
                  g_d: float = 0.01, g_c5=1e3, shares=EVEN) -> Network:
    """The half-circuit equations as a network, for tests with known answers:
    no capacitance and no nonlinear charge, each slice's C5 a conductance g_c5
    (a short: the CS gates at the pin; one value, or one a slice), cmo an AC
    ground; slice k of M5 has gm5 s_k (shares s, summing to 1; an off slice
    0). Currents into lna, both halves alike (v pin, g mirror gate, o output,
    c_k the CS gates):

        pin x:     gm1 v_x + sum_k g_c5,k (v_x - c_k)    gate x:   -gm1 v_x + g_d g_x
        other:     N_PF g_d g_x                         output x: N_G g_d g_x + o_x / R_L
        CS gate k: g_c5,k (c_k - v_x)                             + sum_k gm5 s_k c_k
    """
    y = np.zeros((N_NODES, N_NODES))
    g_c5 = np.broadcast_to(np.asarray(g_c5, float), (len(shares),))
    for a, b, c, g, c5s in HALF_NODES.values():
        y[a, a] = gm1 + g_c5.sum()
        for c5, gc, share in zip(c5s, g_c5, shares):
            y[a, c5] = y[c5, a] = -gc
            y[c5, c5] = gc
            y[c, c5] = gm5 * share
        y[g, a], y[g, g] = -gm1, g_d
        y[b, g] = n_pf * g_d
        y[c, g], y[c, c] = n_g * g_d, 1 / r_l
    f = np.asarray(freqs, float)
    return Network(f, np.repeat(y[None].astype(complex), len(f), 0), Charge.none())


def ideal_half(gm1: float, n_pf: float, n_g: float, gm5: float, g_d: float = 0.01,
               m1_square: float = 0.0, m1_cube: float = 0.0,
               m5_square: float = 0.0, m5_cube: float = 0.0, shares=EVEN) -> Half:
    """The ideal_network's half with M1's current into lna at the pin gm1 v +
    m1_square v^2 + m1_cube v^3 (drawn from gp: the gate sees its negative), a
    linear mirror, and slice k of M5 adding s_k (gm5 c_k + m5_square c_k^2 +
    m5_cube c_k^3), shares s as in ideal_network."""
    m1 = {(1, 0, 0): gm1, (2, 0, 0): m1_square, (3, 0, 0): m1_cube}
    return Half(pin=Poly.of(3, m1),
                gate=Poly.of(3, {**{e: -k for e, k in m1.items()}, (0, 1, 0): g_d}),
                other=Poly.of(3, {(0, 1, 0): n_pf * g_d}),
                out=Poly.of(3, {(0, 1, 0): n_g * g_d}),
                cs=tuple(Poly.of(2, {(1, 0): gm5 * s, (2, 0): m5_square * s, (3, 0): m5_cube * s})
                         for s in shares))
