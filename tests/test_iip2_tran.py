"""The transistor IIP2 measurement (rfmeas.iip2_tran) and its tone plan (DR8, DR11).

A linear network at the bench's tones, tolerances, step and window shows the
numerical floor of the 450 MHz product; the drift terms of the fit are shown to
take out a slow start-up decay; the deck is composed, and its eight runs are the
two sources' levels and signs that the code reads; the worse source is picked in
either order; two sources' operating points that differ fail.
"""

import re

import numpy as np
import pytest

from ngspice_helper import transient
from rfmeas import iip2_tran
from rfmeas.twotone import SlopeError, mixing_products, tone_amplitudes, two_tone_iip2

F1, F2 = iip2_tran.F1, iip2_tran.F2
T0, T1 = iip2_tran.WINDOW


# the bench's step and tolerance, read from its deck
BENCH_TEXT = iip2_tran.DECK.read_text()
STEP = re.search(r"^tran (\S+) \S+ \S+ (\S+)$", BENCH_TEXT, re.M).groups()
RELTOL = re.search(r"^\.option method=gear reltol=(\S+)\s*$", BENCH_TEXT, re.M).group(1)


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
.options method=gear reltol={RELTOL} itl1=500 gminsteps=20
.control
set num_threads=1
tran {STEP[0]} {T1:g} {max(T0 - 10e-9, 0):g} {STEP[1]}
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


@pytest.mark.parametrize("mode", [None, 1, 2, 3])
def test_deck_composed(tmp_path, mode):
    """The deck after the header and the cells, its own vdd dropped, at the run's
    gain mode (3 by default)."""
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    composed = iip2_tran.compose(header, netlist) if mode is None else iip2_tran.compose(header, netlist, mode)
    lines = composed.splitlines()
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert not any(line.replace(" ", "").startswith(".paramvdd=") for line in lines)
    assert [line for line in lines if line.replace(" ", "").startswith(".parammode=")] == \
        [f".param mode={3 if mode is None else mode}"]
    includes = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert includes and all(iip2_tran.Path(p).is_file() for p in includes)


def _deck_params(k):
    """The deck's .param formulas of run krun = k, its 'c ? a : b' read as Python."""
    values = {"krun": k}
    for line in iip2_tran.DECK.read_text().splitlines():
        m = re.match(r"\.param (\w+)='(.*) \? (.*) : (.*)'$", line)
        if m:
            cond, a, b = (x.replace("||", " or ") for x in m.groups()[1:])
            values[m.group(1)] = eval(f"({a}) if ({cond}) else ({b})", {}, dict(values))
    return values


def _control_params(k):
    """The control block's level and sign of run k (its let lines, ngspice's
    gt, eq and or read as Python)."""
    values = {"kk": k}
    for line in iip2_tran.DECK.read_text().splitlines():
        m = re.match(r"let (kpair|pin|pol) = (.*)$", line)
        if m:
            expr = re.sub(r"\bgt\b", ">", m.group(2))
            expr = re.sub(r"\beq\b", "==", re.sub(r"\bor\b", "or", expr))
            values[m.group(1)] = eval(expr, {}, dict(values))
    return values


def test_runs_are_the_deck_runs():
    """Each source, level and sign is one of the deck's eight runs, with the deck's
    own source (its .param formulas at the krun loaded: 5 for runs 5-8, after the
    centre-open operating point, then 1 for runs 1-4), level and sign (the
    control block's let lines) for that run number."""
    text = iip2_tran.DECK.read_text()
    assert "foreach k 5 6 7 8 1 2 3 4" in text and "write tone_{$k}.raw v(outp) v(outn)" in text
    assert re.search(r"alterparam krun = 5\nreset\nop\n", text)
    assert re.search(r"if \$k eq 1\nalterparam krun = 1\nreset\nend\n", text)
    seen = set()
    for source, flag in iip2_tran.SOURCES.items():
        for pin in iip2_tran.PINS:
            for inverted in (False, True):
                k = iip2_tran.krun(source, pin, inverted)
                loaded = 5 if k > 4 else 1
                c = _control_params(k)
                assert _deck_params(loaded)["floating"] == flag
                assert (c["pin"], c["pol"]) == (pin, -1 if inverted else 1)
                # the netlist's own formulas give the same level and sign
                p = _deck_params(k)
                assert (p["floating"], p["pin"], p["pol"]) == (flag, pin, -1 if inverted else 1)
                seen.add(k)
    assert seen == set(range(1, 9))


def _fake(values):
    def source_figures(run, name):
        return {"iip2": values[name], "slope": 2.0, "dbc": -70.0}
    return source_figures


@pytest.mark.parametrize("values,worse", [({"grounded": 41.0, "floating": 37.5}, 37.5),
                                          ({"grounded": 36.0, "floating": 44.0}, 36.0)])
def test_worse_source_is_the_figure(monkeypatch, values, worse):
    out = iip2_tran.figures({name: _fake(values)(None, name) for name in iip2_tran.SOURCES})
    assert out["iip2_dbm"] == worse
    assert out["iip2_grounded_dbm"] == values["grounded"] and out["iip2_floating_dbm"] == values["floating"]
    assert list(out) == ["iip2_dbm", "iip2_grounded_dbm", "iip2_floating_dbm", "im2_slope_grounded",
                         "im2_dbc_grounded", "im2_slope_floating", "im2_dbc_floating"]


def test_different_draws_fail():
    grounded = {"i_m5p": 1.60e-3, "v_gp": 0.7}
    iip2_tran.same_draw(grounded, dict(grounded))
    with pytest.raises(iip2_tran.BenchError, match="different circuits"):
        iip2_tran.same_draw(grounded, {"i_m5p": 1.61e-3, "v_gp": 0.7})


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


def test_nodesets_take_the_place_of_the_starting_values(tmp_path):
    """Given the draw's own nodesets, the deck starts from them in place of
    benches/nodeset.inc; without them it keeps the benches' starting values."""
    plain = iip2_tran.compose(tmp_path / "h.spice", tmp_path / "n.spice")
    assert f".include {iip2_tran.SEEDS}\n" in plain
    own = ".nodeset v(xdut.vb5)=0.505 v(outp)=0.511\n"
    seeded = iip2_tran.compose(tmp_path / "h.spice", tmp_path / "n.spice", nodesets=own)
    assert f".include {iip2_tran.SEEDS}" not in seeded and own in seeded
    assert seeded.replace(own, "") == plain.replace(f".include {iip2_tran.SEEDS}\n", "")
