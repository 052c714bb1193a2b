"""The transistor IIP2 measurement (rfmeas.iip2_tran) and its tone plan (DR8, DR11).

A linear network at the bench's tones, tolerances, step and window shows the
numerical floor of the 450 MHz product; the drift terms of the fit are shown to
take out a slow start-up decay; the deck is composed for each source; the worse
source is picked in either order; two runs that drew different circuits fail.
"""

import numpy as np
import pytest

from ngspice_helper import transient
from rfmeas import iip2_tran
from rfmeas.twotone import SlopeError, mixing_products, tone_amplitudes, two_tone_iip2

F1, F2 = iip2_tran.F1, iip2_tran.F2
T0, T1 = iip2_tran.WINDOW


def deck(amp):
    # the bench's options and step; a 0.3 us coupling corner like C5-Rb's starts up in the window
    return f"""* two tones through a linear network with a slow coupling capacitor
v1 a 0 sin(0 {amp:g} {F1:g})
v2 in a sin(0 {amp:g} {F2:g})
rs in mid 50
c1 mid 0 2p
cc mid g 7p
rb g 0 40k
r2 g out 100
c2 out 0 1p
rl out 0 1k
.options method=gear reltol=1e-5 itl1=500 gminsteps=20
.control
set num_threads=1
tran 10p {T1:g} {T0 - 10e-9:g} 10p
write lin.raw v(out)
quit
.endc
.end
"""


def simulate(tmp_path, amp):
    t, v = transient(tmp_path / f"a{amp:g}", deck(amp), "lin.raw", "v(out)")
    return t.real, v.real


def test_linear_network_product_below_minus_100_dbc(tmp_path):
    t, v = simulate(tmp_path, 0.01)
    freqs = mixing_products(F1, F2, 5)
    a = dict(zip(freqs, np.abs(tone_amplitudes(t, v, freqs, T0, T1, iip2_tran.DRIFT))))
    fund = np.sqrt(a[F1] * a[F2])
    assert fund > 0.005                     # the tones came through
    dbc = 20 * np.log10(a[F1 + F2] / fund)
    assert dbc < -100, f"f1+f2: {dbc:.1f} dBc"


def test_linear_network_has_no_iip2(tmp_path):
    """A floor does not grow 2 dB/dB: the slope check refuses it."""
    pins = list(iip2_tran.PINS)
    runs = [simulate(tmp_path, 0.01 * 10 ** ((p - max(pins)) / 20)) for p in pins]
    with pytest.raises(SlopeError, match="grows"):
        two_tone_iip2(pins, runs, F1, F2, T0, T1, drift=iip2_tran.DRIFT)


def test_drift_terms_take_out_a_slow_decay():
    t = np.linspace(0, 200e-9, 40001)
    tones = 0.1 * np.cos(2 * np.pi * F1 * t) + 0.1 * np.sin(2 * np.pi * F2 * t)
    product = 1e-5 * np.cos(2 * np.pi * (F1 + F2) * t + 0.3)
    decay = 3e-3 * np.exp(-t / 300e-9) + 1e-3 * np.exp(-t / 40e-9)
    freqs = mixing_products(F1, F2, 5)
    k = freqs.index(F1 + F2)
    plain = abs(tone_amplitudes(t, tones + product + decay, freqs, T0, T1)[k])
    fitted = abs(tone_amplitudes(t, tones + product + decay, freqs, T0, T1, 2)[k])
    assert abs(fitted / 1e-5 - 1) < 0.01
    assert abs(plain / 1e-5 - 1) > 4 * abs(fitted / 1e-5 - 1)   # the decay leaks in without drift terms


def test_drift_order_must_not_be_negative():
    t = np.linspace(0, 200e-9, 4001)
    with pytest.raises(ValueError, match="drift"):
        tone_amplitudes(t, np.cos(2 * np.pi * F1 * t), [F1], T0, T1, -1)


def test_deck_composed_for_each_source(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    for flag in (0, 1):
        text = iip2_tran.compose(flag, header, netlist)
        lines = text.splitlines()
        assert lines[1:3] == [f".include {header}", f".include {netlist}"]
        assert f".param floating={flag}" in lines
        assert not any(line.replace(" ", "").startswith(".paramvdd=") for line in lines)
        includes = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
        assert includes and all(iip2_tran.Path(p).is_file() for p in includes)


def _fake(values, ops=None):
    def run_source(name, flag, folder, header, netlist):
        op = (ops or {}).get(name, {"i_m2p": 1.6e-3})
        return {"iip2": values[name], "slope": 2.0, "dbc": -70.0, "op": op}
    return run_source


@pytest.mark.parametrize("values,worse", [({"grounded": 41.0, "floating": 37.5}, 37.5),
                                          ({"grounded": 36.0, "floating": 44.0}, 36.0)])
def test_worse_source_is_the_figure(monkeypatch, tmp_path, values, worse):
    monkeypatch.setattr(iip2_tran, "run_source", _fake(values))
    out, op = iip2_tran.measure(tmp_path, tmp_path / "h", tmp_path / "n")
    assert out["iip2_dbm"] == worse and op == {"i_m2p": 1.6e-3}
    assert out["iip2_grounded_dbm"] == values["grounded"] and out["iip2_floating_dbm"] == values["floating"]


def test_different_draws_fail(monkeypatch, tmp_path):
    ops = {"grounded": {"i_m2p": 1.60e-3}, "floating": {"i_m2p": 1.61e-3}}
    monkeypatch.setattr(iip2_tran, "run_source", _fake({"grounded": 40.0, "floating": 40.0}, ops))
    with pytest.raises(iip2_tran.BenchError, match="different circuits"):
        iip2_tran.measure(tmp_path, tmp_path / "h", tmp_path / "n")


def test_inverted_pair_takes_out_what_is_odd_in_the_drive():
    """A product at f1 + f2 that changes sign with the drive (a simulator error, the
    linear start-up) leaves the pair's even part; the true second-order one stays."""
    t = np.linspace(0, 120e-9, 24001)
    pins = [-40.0, -30.0]

    def run(a, sign):
        x = sign * a
        tones = x * np.cos(2 * np.pi * F1 * t) + x * np.cos(2 * np.pi * F2 * t + 0.4)
        even = 1e-3 * a * a * np.cos(2 * np.pi * (F1 + F2) * t + 0.4 + 0.2)       # slope 2
        odd = 30 * x ** 3 * np.cos(2 * np.pi * (F1 + F2) * t + 1.0)               # odd in the drive
        start = x * 0.02 * np.exp(-t / 30e-9)                                     # linear start-up
        return t, tones + even + odd + start

    amps = [0.01 * 10 ** ((p + 30) / 20) for p in pins]
    plain = [run(a, 1) for a in amps]
    with pytest.raises(SlopeError):
        two_tone_iip2(pins, plain, F1, F2, T0, T1, drift=iip2_tran.DRIFT)
    paired = two_tone_iip2(pins, plain, F1, F2, T0, T1, drift=iip2_tran.DRIFT,
                           inverted=[run(a, -1) for a in amps])
    assert abs(paired.slopes["f1+f2"] - 2) < 1e-6
    # IIP2 of the even term alone: Pin + 20 log10(a / (1e-3 a^2)) at -30 dBm, a = 0.01
    assert paired.iip_dbm == pytest.approx(-30 + 20 * np.log10(1 / (1e-3 * 0.01)), abs=1e-6)


def test_inverted_runs_must_pair():
    t = np.linspace(0, 120e-9, 2001)
    run = (t, np.cos(2 * np.pi * F1 * t))
    with pytest.raises(ValueError, match="inverted"):
        two_tone_iip2([-40.0, -30.0], [run, run], F1, F2, T0, T1, inverted=[run])
