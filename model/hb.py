"""Harmonic balance of the model: the linear network with the halves' polynomials.

Unknowns: the voltages of the twelve nodes (inp, inn, outp, outn, gp, gn, and
the CS gates g5p_s1..s3, g5n_s1..s3, one a slice of M5) at the harmonics k f0
of a common fundamental f0 (the tones' greatest common divisor).
At each harmonic Kirchhoff's law at the nodes reads

    (Y(k f0) + Y_ext(k f0)) V_k = I_src,k + J_k(V)

Y: lna with its PGA load (halves.Network); Y_ext: the source's resistance
(grounded centre: 50 ohm from each pin to its half of the EMF; floating: 100 ohm
between the pins, the centre open, DR11) and the chokes (1 uH || 9.05 kohm, a
short at DC); I_src: the EMF's Norton current; J: minus the terms of order 2
and up of the halves' polynomials (halves.Half), each at its node:

    pin x, gate x, other pin, output x    - NL[...](v_x, g_x, o_x)
    output x                              - sum_k NL[cs,k](c_k, o_x), terms in c_k
    output x                              - NL[cross](o_x, o_y), terms in o_y
    every node                            - d/dt q_NL(V)   (halves.Charge)

with c_k the voltage of the half's CS gate of slice k (halves: the sum over
the slices is exact, no device sharing two of them) and o_y the other half's
output. J is computed in time on n samples a period
and solved by fixed-point iteration: the circuit is weakly nonlinear at
the levels the intercepts use, and each pass gains the ratio of the injected
to the linear currents.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from rfmeas.post import CHOKE_L, CHOKE_R   # benches/fixtures.spice, subckt choke

from .halves import HALF_NODES, N_NODES, RS_HALF, Network

G_DC_SHORT = 1e6                    # S: the chokes at DC
SOURCES = ("grounded", "floating")


def external(f: float, source: str, chokes: bool = True) -> np.ndarray:
    """Y_ext at f: the source resistance and (unless chokes=False) the chokes, on the pins."""
    y = np.zeros((N_NODES, N_NODES), complex)
    if chokes:
        ych = G_DC_SHORT if f == 0 else 1 / (2j * np.pi * f * CHOKE_L) + 1 / CHOKE_R
        y[0, 0] += ych
        y[1, 1] += ych
    if source == "grounded":
        y[0, 0] += 1 / RS_HALF
        y[1, 1] += 1 / RS_HALF
    elif source == "floating":
        g = 1 / (2 * RS_HALF)
        y[:2, :2] += np.array([[g, -g], [-g, g]])
    else:
        raise ValueError(f"source {source!r}: grounded or floating")
    return y


def norton(emf: complex, source: str) -> np.ndarray:
    """Currents into the pins from a differential EMF phasor (+emf/2 at inp):
    emf/(2 Rs) either way, through each pin's 50 ohm or the pins' 100 ohm."""
    i = np.zeros(N_NODES, complex)
    i[0], i[1] = emf / (2 * RS_HALF), -emf / (2 * RS_HALF)
    return i


def to_time(spec: np.ndarray, n: int) -> np.ndarray:
    """Samples of sum_k Re{V_k exp(j k w0 t)} at t = m T0 / n (axis 0 = k)."""
    x = np.array(spec, complex) * (n / 2)
    x[0] = spec[0].real * n
    return np.fft.irfft(x, n, axis=0)


def to_spec(samples: np.ndarray) -> np.ndarray:
    n = samples.shape[0]
    x = np.fft.rfft(samples, axis=0) / (n / 2)
    x[0] /= 2
    x[-1] = 0          # the Nyquist bin is ambiguous; nothing the model keeps lies there
    return x


@dataclass
class SteadyState:
    f0: float
    n: int
    v: np.ndarray             # (n/2 + 1, N_NODES) node voltage phasors
    iterations: int

    def time(self) -> tuple[np.ndarray, np.ndarray]:
        """(t, v(outp) - v(outn)) over one period."""
        t = np.arange(self.n) / (self.n * self.f0)
        return t, to_time(self.v[:, 2] - self.v[:, 3], self.n)


class NoConvergence(ValueError):
    pass


def solve(net: Network, halves: dict, source: str, tones, f0: float, n: int,
          tol: float = 1e-13, max_iter: int = 200, chokes: bool = True) -> SteadyState:
    """Periodic steady state for tones [(f, emf phasor), ...], every f a multiple of f0
    (chokes=False leaves the pins' chokes out, for tests with known answers)."""
    kmax = n // 2
    ks = np.arange(kmax + 1)
    idx = [net.index(k * f0) for k in ks]
    y = net.y[idx] + np.stack([external(k * f0, source, chokes) for k in ks])
    z = np.linalg.inv(y)
    isrc = np.zeros((kmax + 1, N_NODES), complex)
    jw = 2j * np.pi * f0 * ks[:, None]
    for f, emf in tones:
        k = int(round(f / f0))
        if abs(k * f0 - f) > 1e-6 * f0 or not 0 < k < kmax:
            raise ValueError(f"tone {f:g} Hz is no harmonic below n/2 of f0 = {f0:g} Hz")
        isrc[k] += norton(emf, source)
    parts = {name: {**{k: getattr(h, k).nonlinear() for k in ("pin", "gate", "other", "out")},
                    "cs": [p.keep(lambda e: e[0] >= 1 and sum(e) >= 2) for p in h.cs],
                    "cross": None if h.cross is None else h.cross.keep(lambda e: e[1] >= 1 and sum(e) >= 2)}
             for name, h in halves.items()}
    outputs = {name: nodes[2] for name, nodes in HALF_NODES.items()}
    v = np.einsum("kab,kb->ka", z, isrc)
    for it in range(1, max_iter + 1):
        vt = to_time(v, n)
        j = np.zeros_like(isrc)
        j -= jw * to_spec(net.charge.nonlinear(vt))
        for name, (a, b, c, g, c5s) in HALF_NODES.items():
            p = parts[name]
            x, gt, o = vt[:, a], vt[:, g], vt[:, c]
            j[:, a] -= to_spec(p["pin"](x, gt, o))
            j[:, g] -= to_spec(p["gate"](x, gt, o))
            j[:, b] -= to_spec(p["other"](x, gt, o))
            # slice k of M5 at its own gate c_k
            sinks = sum(slice_(vt[:, c5], o) for slice_, c5 in zip(p["cs"], c5s))
            if p["cross"] is not None:
                other = vt[:, outputs["n" if name == "p" else "p"]]
                sinks = sinks + p["cross"](o, other)
            j[:, c] -= to_spec(p["out"](x, gt, o) + sinks)
        new = np.einsum("kab,kb->ka", z, isrc + j)
        change = np.max(np.abs(new - v))
        v = new
        if change <= tol * np.max(np.abs(v)):
            return SteadyState(f0, n, v, it)
    raise NoConvergence(f"harmonic balance did not settle in {max_iter} passes "
                        f"(last change {change:.3g} V)")
