"""Two-tone intermodulation from transient samples.

Tone amplitudes come from a linear least-squares fit of DC plus a cosine and a sine
at every listed frequency to the raw (non-uniform) simulator samples in a window; no
resampling, no FFT window. The caller lists every mixing product it expects
(`mixing_products`), so that none leaks into another's estimate. The window must span
a whole number of periods of the frequencies' greatest common divisor, which is also
a whole number of periods of the tone spacing.

Amplitudes are peak values of the output; the intercept is referred to the input by
the caller's per-tone input power, so the input convention (available power,
power into a given resistance, ...) is the caller's and is carried through unchanged:

    IIP_n = Pin + (20 log10|fundamental| - 20 log10|spur|) / (n - 1)
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np


class SlopeError(ValueError):
    """A spur does not grow with the slope of its order: not a valid intercept."""


def mixing_products(f1: float, f2: float, order: int = 5) -> list[float]:
    """All distinct |m f1 + n f2| with |m| + |n| <= order, DC first, ascending."""
    tol = 1e-9 * max(abs(f1), abs(f2))
    out = sorted(abs(m * f1 + n * f2) for m in range(-order, order + 1)
                 for n in range(-order + abs(m), order - abs(m) + 1))
    uniq = [0.0]
    for f in out:
        if f > uniq[-1] + tol:
            uniq.append(f)
    return uniq


def _gcd(freqs, rel=1e-9) -> float:
    tol = rel * max(freqs)
    g = 0.0
    for f in freqs:
        a, b = max(g, f), min(g, f)
        while b > tol:
            a, b = b, a % b
            if a - b < tol:       # float remainder a hair under the divisor
                b = 0.0
        g = a
    return g


def _check_window(freqs, t_start: float, t_stop: float, rel: float = 1e-6) -> None:
    positive = [f for f in freqs if f > 0]
    span = t_stop - t_start
    if span <= 0:
        raise ValueError(f"empty window [{t_start}, {t_stop}]")
    if not positive:
        return
    f0 = _gcd(positive)
    periods = span * f0
    if round(periods) < 1 or abs(periods - round(periods)) > rel * periods:
        raise ValueError(f"window of {span:.6g} s is {periods:.9g} periods of the frequencies' "
                         f"common divisor {f0:.9g} Hz; it must be a whole number")


def tone_amplitudes(t, v, freqs, t_start: float, t_stop: float, drift: int = 0) -> np.ndarray:
    """Complex peak amplitude a of each frequency, v ~ sum Re{a exp(j 2 pi f t)}.

    The basis holds DC and every listed frequency; an entry 0 in freqs returns the DC
    value. Phases refer to t = 0 of the simulation. drift > 0 adds a polynomial of
    that order in time across the window: a slow decay still running in it (a coupling
    capacitor's or a choke's start-up, time constants well above the window) then
    does not leak into the tones' estimates.
    """
    t, v = np.asarray(t, float), np.asarray(v)
    if np.iscomplexobj(v):
        if np.any(v.imag != 0):
            raise ValueError("transient samples must be real")
        v = v.real
    freqs = [float(f) for f in freqs]
    if any(f < 0 or not np.isfinite(f) for f in freqs):
        raise ValueError(f"frequencies must be finite and non-negative: {freqs}")
    _check_window(freqs, t_start, t_stop)
    sel = (t >= t_start) & (t <= t_stop)
    ts, vs = t[sel], v[sel]
    basis_f = np.array(sorted({f for f in freqs if f > 0}))
    if drift < 0:
        raise ValueError(f"drift order must be >= 0: {drift}")
    ncol = 1 + 2 * len(basis_f) + drift
    if len(ts) < 2 * ncol:
        raise ValueError(f"{len(ts)} samples in the window for {ncol} unknowns")
    w = 2 * np.pi * np.outer(ts, basis_f)
    a = np.empty((len(ts), ncol))
    nt = 1 + 2 * len(basis_f)
    a[:, 0], a[:, 1:nt:2], a[:, 2:nt:2] = 1.0, np.cos(w), np.sin(w)
    x = 2 * (ts - t_start) / (t_stop - t_start) - 1          # -1 .. 1 across the window
    for k in range(1, drift + 1):
        a[:, nt + k - 1] = x ** k
    # normal equations: over whole periods the columns are near orthogonal, the
    # Gram matrix near diagonal; its condition number is checked, not assumed
    gram = a.T @ a
    ev = np.linalg.eigvalsh(gram)
    if not ev[0] > 1e-12 * ev[-1]:
        raise ValueError(f"ill-conditioned fit (Gram eigenvalues {ev[0]:.3g} .. {ev[-1]:.3g}): "
                         "samples too sparse for these frequencies")
    coef = np.linalg.solve(gram, a.T @ vs)
    amp = {f: coef[1 + 2 * k] - 1j * coef[2 + 2 * k] for k, f in enumerate(basis_f.tolist())}
    return np.array([amp[f] if f > 0 else complex(coef[0]) for f in freqs])


def intercept_dbm(pin_dbm: float, fund_amp, spur_amp, order: int) -> float:
    """Input intercept of an n-th order product, dBm, from one power point."""
    return pin_dbm + (20 * np.log10(abs(fund_amp)) - 20 * np.log10(abs(spur_amp))) / (order - 1)


def fit_slope(pin_dbm_list, spur_dbm_list) -> float:
    """Least-squares slope, dB per dB."""
    x, y = np.asarray(pin_dbm_list, float), np.asarray(spur_dbm_list, float)
    if len(x) < 2 or len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SlopeError(f"cannot fit a slope to {list(x)} / {list(y)}")
    return float(np.polyfit(x, y, 1)[0])


@dataclass
class TwoToneResult:
    order: int
    f1: float                       # lower tone
    f2: float                       # upper tone
    pins_dbm: np.ndarray            # per-tone input power, ascending
    fund1: np.ndarray               # complex output amplitude at f1, per power
    fund2: np.ndarray
    spurs: dict[str, np.ndarray]    # product name -> complex output amplitude, per power
    spur_dbc: dict[str, np.ndarray]  # relative to the fundamental it is referred to
    slopes: dict[str, float]        # dB/dB over all powers
    iips_dbm: dict[str, float]      # intercept of each product at the middle power
    iip_dbm: float                  # the reported intercept
    mid: int                        # index of the middle power


def _order_of(f, f1, f2, fit_order):
    """The lowest order |m| + |n| of a mixing product at f (0 for DC)."""
    tol = 1e-9 * max(f1, f2)
    return min(abs(m) + abs(n) for m in range(-fit_order, fit_order + 1)
               for n in range(-fit_order + abs(m), fit_order - abs(m) + 1)
               if abs(abs(m * f1 + n * f2) - f) < tol)


def _products(f1, f2, order):
    if order == 3:
        return {"2f1-f2": (2, -1), "2f2-f1": (-1, 2)}
    return {"f1+f2": (1, 1), "f2-f1": (-1, 1)}


def _plan(f1, f2, t_start, t_stop, order, fit_order):
    """The checked tone plan: (f1, f2) ordered, the products of that order, the
    fitted frequencies and the index of the tones and products among them."""
    if f1 == f2 or min(f1, f2) <= 0:
        raise ValueError(f"tones must be distinct and positive: {f1}, {f2}")
    if fit_order < order:
        raise ValueError(f"fit_order {fit_order} leaves the order-{order} products out of the fit")
    f1, f2 = sorted((float(f1), float(f2)))
    _check_window([f2 - f1], t_start, t_stop)
    prods = _products(f1, f2, order)
    tol_f = 1e-9 * f2
    for name, (m, n) in {"f1": (1, 0), "f2": (0, 1), **prods}.items():
        f = abs(m * f1 + n * f2)
        clash = [(a, b) for a in range(-fit_order, fit_order + 1)
                 for b in range(-fit_order + abs(a), fit_order - abs(a) + 1)
                 if (a, b) not in ((m, n), (-m, -n)) and abs(abs(a * f1 + b * f2) - f) < tol_f]
        if f < tol_f or clash:
            raise ValueError(f"tone plan: {name} = {f:.9g} Hz coincides with DC or with "
                             f"products {clash}; choose other tones")
    freqs = mixing_products(f1, f2, fit_order)
    idx = {name: freqs.index(min(freqs, key=lambda x: abs(x - abs(m * f1 + n * f2))))
           for name, (m, n) in {"f1": (1, 0), "f2": (0, 1), **prods}.items()}
    return f1, f2, prods, freqs, idx


def _two_tone(pins_dbm, runs, f1, f2, t_start, t_stop, order, fit_order, tol, checked, drift=0,
              inverted=None):
    if len(pins_dbm) != len(runs) or len(runs) < 2:
        raise ValueError("need one (t, v) run per input power, at least two powers")
    if inverted is not None and len(inverted) != len(runs):
        raise ValueError("need one inverted run for each run")
    f1, f2, prods, freqs, idx = _plan(f1, f2, t_start, t_stop, order, fit_order)
    order_ix = np.argsort(pins_dbm)
    pins = np.asarray(pins_dbm, float)[order_ix]
    if len(set(pins)) != len(pins):
        raise ValueError(f"input powers repeat: {list(pins)}")
    amps = np.array([tone_amplitudes(*runs[i], freqs, t_start, t_stop, drift) for i in order_ix])
    if inverted is not None:
        # with the input inverted, odd-order terms change sign and even-order ones do not:
        # half the sum keeps the even products, half the difference the odd ones
        neg = np.array([tone_amplitudes(*inverted[i], freqs, t_start, t_stop, drift) for i in order_ix])
        even = np.array([_order_of(f, f1, f2, fit_order) % 2 == 0 for f in freqs])
        amps = np.where(even, (amps + neg) / 2, (amps - neg) / 2)
    fund1, fund2 = amps[:, idx["f1"]], amps[:, idx["f2"]]
    # the fundamental each product is referred to: 2f1-f2 grows with f1, 2f2-f1 with f2,
    # second-order products equally with both (geometric mean)
    ref = {"2f1-f2": np.abs(fund1), "2f2-f1": np.abs(fund2),
           "f1+f2": np.sqrt(np.abs(fund1 * fund2)), "f2-f1": np.sqrt(np.abs(fund1 * fund2))}
    mid = (len(pins) - 1) // 2
    spurs, dbc, slopes, iips = {}, {}, {}, {}
    for name in prods:
        s = amps[:, idx[name]]
        spurs[name] = s
        with np.errstate(divide="ignore"):
            dbc[name] = 20 * np.log10(np.abs(s) / ref[name])
            slopes[name] = fit_slope(pins, 20 * np.log10(np.abs(s))) \
                if np.all(np.abs(s) > 0) else float("nan")
        iips[name] = intercept_dbm(pins[mid], ref[name][mid], s[mid], order) \
            if abs(s[mid]) > 0 else float("inf")
    bad = [f"{name} grows {slopes[name]:.3f} dB/dB" for name in checked
           if not abs(slopes[name] - order) <= tol]
    if bad:
        raise SlopeError(f"{'; '.join(bad)} over {pins[0]:g}..{pins[-1]:g} dBm, outside "
                         f"{order} +/- {tol}: not an order-{order} intercept (noise floor, "
                         "compression, or a product of another order)")
    iip = min(iips[n] for n in checked)
    return TwoToneResult(order, f1, f2, pins, fund1, fund2, spurs, dbc, slopes, iips, iip, mid)


def two_tone_iip3(pins_dbm, runs, f1, f2, t_start, t_stop, fit_order=5, tol=0.3, drift=0):
    """IIP3 from runs [(t, v), ...] at per-tone input powers pins_dbm.

    IM3 at 2f1-f2 is referred to the output at f1, at 2f2-f1 to f2 (f1 < f2 after
    ordering). Reported: the lower of the two sidebands' intercepts at the middle
    power (the lower middle one for an even count). Each sideband's slope over all
    powers must be 3 +/- tol, else SlopeError. All products to fit_order are fitted.
    drift: see tone_amplitudes.
    """
    return _two_tone(pins_dbm, runs, f1, f2, t_start, t_stop, 3, fit_order, tol,
                     ("2f1-f2", "2f2-f1"), drift)


def iip3_one_level(pin_dbm, run, f1, f2, t_start, t_stop, fit_order=5, drift=0) -> dict:
    """Each IM3 sideband's intercept from one run (t, v) at pin_dbm a tone:
    {"2f1-f2": dBm, "2f2-f1": dBm}, the same fit and formula as two_tone_iip3's
    intercepts at that power, so the same run gives the same figures. One power
    gives no slope: whether IM3 grows 3 dB/dB there is two_tone_iip3's check
    over three powers, which this leaves to the run that has them."""
    f1, f2, prods, freqs, idx = _plan(f1, f2, t_start, t_stop, 3, fit_order)
    amps = tone_amplitudes(*run, freqs, t_start, t_stop, drift)
    ref = {"2f1-f2": np.abs(amps[idx["f1"]]), "2f2-f1": np.abs(amps[idx["f2"]])}
    return {name: intercept_dbm(pin_dbm, ref[name], amps[idx[name]], 3) for name in prods}


def two_tone_iip2(pins_dbm, runs, f1, f2, t_start, t_stop, fit_order=5, tol=0.2, drift=0, inverted=None):
    """IIP2 from the f1+f2 product, referred to sqrt(|out(f1)| |out(f2)|).

    The f2-f1 product's intercept and slope are reported alongside but not checked
    (a coupling capacitor or a band filter shapes it). The f1+f2 slope over all powers
    must be 2 +/- tol, else SlopeError. drift: see tone_amplitudes. inverted: for each
    run, the same run with both tones' signs turned round; the even-order products are
    then taken from half the sum of the pair and the tones from half the difference,
    so that whatever is odd in the input (the linear start-up, odd-order products and
    any simulator error odd in the drive) leaves the IM2 figure.
    """
    return _two_tone(pins_dbm, runs, f1, f2, t_start, t_stop, 2, fit_order, tol, ("f1+f2",), drift,
                     inverted)
