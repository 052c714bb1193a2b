"""The model's figures, with the benches' own intercept code (rfmeas.twotone).

The steady state's differential output over one period is handed to
rfmeas.twotone as a transient would be, at the same tones and levels as the
transistor benches: IIP2 at 200/250 MHz from -50 and -40 dBm a tone (as
rfmeas.iip2_tran), IIP3 at 450/455 MHz from -40, -35 and -30 dBm (as the
twotone bench). Levels are power available from the 100 ohm source.
"""

from __future__ import annotations

import numpy as np

from rfmeas import iip2_tran, noise, twotone
from rfmeas.post import R_SOURCE, TWOTONE_PINS

from . import hb


def emf_peak(pin_dbm: float) -> float:
    """Peak EMF of a tone of pin_dbm available from 100 ohm: sqrt(8 R P)."""
    return float(np.sqrt(8 * R_SOURCE * 1e-3 * 10 ** (pin_dbm / 10)))


def _runs(net, halves, source, f1, f2, pins, f0, n):
    runs = []
    for pin in pins:
        a = emf_peak(pin)
        ss = hb.solve(net, halves, source, [(f1, a), (f2, a)], f0, n)
        runs.append(ss.time())
    return runs, 1 / f0


def iip2(net, halves, source: str, n: int = 128):
    """IIP2 (f1 + f2 = 450 MHz) for one source: rfmeas.twotone's result."""
    f1, f2 = iip2_tran.F1, iip2_tran.F2
    f0 = f2 - f1
    runs, period = _runs(net, halves, source, f1, f2, iip2_tran.PINS, f0, n)
    return twotone.two_tone_iip2(iip2_tran.PINS, runs, f1, f2, 0.0, period)


def iip2_both(net, halves, n: int = 128) -> dict:
    """iip2_dbm, the worse of the grounded-centre and floating sources (DR11), and each."""
    out, slopes = {}, {}
    for source in hb.SOURCES:
        r = iip2(net, halves, source, n)
        out[f"iip2_{source}_dbm"] = r.iip_dbm
        slopes[f"im2_slope_{source}"] = r.slopes["f1+f2"]
    return {"iip2_dbm": worse(*out.values()), **out, **slopes}


def iip3(net, halves, f1: float = 450e6, n: int = 1024):
    """IIP3 at f1 and f1 + 5 MHz, grounded-centre source, as the twotone bench."""
    f2 = f1 + 5e6
    f0 = 5e6
    runs, period = _runs(net, halves, "grounded", f1, f2, TWOTONE_PINS, f0, n)
    return twotone.two_tone_iip3(TWOTONE_PINS, runs, f1, f2, 0.0, period)


def gain_db(net, f: float, source: str = "grounded") -> float:
    """Differential voltage gain v(outp) - v(outn) over half the EMF, linear network."""
    net.index(f)                  # on the grid: no interpolation
    return float(20 * np.log10(abs(transfer(net, [f], source)[0]) / 0.5))


def transfer(net, freqs, source: str = "grounded", chokes: bool = True) -> np.ndarray:
    """v(outp) - v(outn) per volt of differential EMF, the model's linear network."""
    ys = net.y_at(freqs)
    out = np.empty(len(ys), complex)
    for k, (f, y) in enumerate(zip(np.atleast_1d(freqs), ys)):
        v = np.linalg.solve(y + hb.external(f, source, chokes), hb.norton(1.0, source))
        out[k] = v[2] - v[3]
    return out


def noise_factor(net, freqs, contributions: dict, chokes: bool = True):
    """The model's noise factor over freqs from .noise's output contributions.

    contributions: device -> output noise density of v(outp, outn), V^2/Hz, at
    freqs (ngspice's .noise of the same circuit at the same corner, the source
    resistors noiseless). Each is referred to the input through the model's own
    gain A = v_out / e (grounded-centre source, chokes in) and set against the
    source's noise at T0 = 290 K:  F = 1 + sum_i S_i / (|A|^2 4 k T0 R_s).
    Returns (F over freqs, each device's band-averaged share of F - 1).
    """
    a2 = np.abs(transfer(net, freqs, "grounded", chokes)) ** 2
    source = 4 * noise.K_BOLTZMANN * noise.T0 * R_SOURCE * a2
    shares = {name: s / source for name, s in contributions.items()}
    f = 1 + sum(shares.values())
    return f, {name: float(np.mean(s)) for name, s in shares.items()}


def abs_error_db(model_db: float, transistor_db: float) -> float:
    """|model - transistor|: an error figure is never signed (DR12)."""
    return abs(model_db - transistor_db)


def worse(*figures: float) -> float:
    """The worse (lower) of intercepts, whatever their order."""
    return min(figures)
