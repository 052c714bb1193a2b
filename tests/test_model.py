"""The behavioural model (model/) against answers the tests make themselves.

DR5: a synthetic cubic M1 whose IM3 vanishes at the output when gm5 = gm1 N_G
(M1's distortion cancels like its channel noise) and takes its hand-computed
value when it does not. DR12: an error figure is the absolute difference, so a
model 6 dB too low (or high) fails the locked 1.5 dB. A resistor-only network
gives its textbook noise figure through the model's noise path. Every worst-pick
is tried with unequal values in both orders.
"""

from __future__ import annotations

import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from model import figures, halves, hb
from rfmeas import noise, twotone
from rfmeas.raw import find_plot, read_raw

ROOT = Path(__file__).resolve().parent.parent
RS = 50.0
N_PF, N_G = 0.25, 3.0
GM1 = 1 / (RS * (1 - N_PF))          # gm1 (1 - N_PF) Rs = 1: the match
R_L = 50.0
F0, N = 5e6, 1024
GRID = F0 * np.arange(N // 2 + 1)


def _im3_ratio(gm5: float, a3: float, emf: float) -> tuple[float, float]:
    """|IM3(2f1 - f2)| / |fundamental(f1)| at the differential output, model."""
    net = halves.ideal_network(GRID, GM1, N_PF, N_G, gm5, R_L)
    half = halves.ideal_half(GM1, N_PF, N_G, gm5, m1_cube=a3)
    ss = hb.solve(net, {"p": half, "n": half}, "grounded", [(450e6, emf), (455e6, emf)], F0, N,
                  chokes=False)
    t, v = ss.time()
    amps = twotone.tone_amplitudes(t, v, [450e6, 445e6], 0.0, 1 / F0)
    return abs(amps[1]) / abs(amps[0]), abs(amps[0])


def test_m1_cubic_cancels_at_gm5_equal_gm1_ng():
    """DR5: M1's cubic leaves no IM3 at gm5 = gm1 N_G (with the input node solved)."""
    ratio, fund = _im3_ratio(GM1 * N_G, a3=-0.5, emf=0.02)
    assert fund > 0.01
    assert ratio < 1e-12


@pytest.mark.parametrize("off", [0.8, 1.2])
def test_m1_cubic_im3_off_cancellation(off):
    """Away from gm5 = gm1 N_G the IM3 is (3/8) a3 (N_G - gm5/gm1) A^2 / (N_G gm1 + gm5)
    with A = emf/4 each tone at a pin, the hand result of the half-circuit at the match."""
    gm5, a3, emf = off * GM1 * N_G, -0.5, 0.004
    ratio, _ = _im3_ratio(gm5, a3, emf)
    a = emf / 4
    expected = abs(3 / 8 * a3 * (N_G - gm5 / GM1) * a ** 2 / (N_G * GM1 + gm5))
    assert ratio == pytest.approx(expected, rel=2e-3)


def test_match_and_cancel_terms():
    half = halves.ideal_half(GM1, N_PF, N_G, GM1 * N_G)
    assert half.match(RS) == pytest.approx(1.0)
    assert half.cancel() == pytest.approx(1.0)
    assert half.n_pf == pytest.approx(N_PF) and half.n_g == pytest.approx(N_G)


def _limit(row: str, key: str) -> float:
    limits = tomllib.loads((ROOT / "signoff" / "dilnac.limits.toml").read_text())
    return next(s for s in limits["spec"] if s["name"] == row)[key]


@pytest.mark.parametrize("model_db, tran_db", [(-11.0, -5.0), (-5.0, -11.0)])
def test_error_six_db_fails_the_row(model_db, tran_db):
    """DR12: a model 6 dB too low (or too high) prints +6 dB and fails the 1.5 dB row."""
    err = figures.abs_error_db(model_db, tran_db)
    assert err == pytest.approx(6.0)
    assert err > _limit("model_iip3", "max")
    assert err > _limit("model_iip2", "max")


@pytest.mark.parametrize("a, b", [(37.0, 42.0), (42.0, 37.0)])
def test_worse_of_two_in_both_orders(a, b):
    assert figures.worse(a, b) == 37.0


@pytest.mark.parametrize("order", [("grounded", "floating"), ("floating", "grounded")])
def test_iip2_both_takes_the_worse_source(monkeypatch, order):
    """Whichever source is worse, and in whichever order they come, iip2_dbm is the lower."""
    values = {order[0]: 38.0, order[1]: 45.0}

    class R:
        def __init__(self, v):
            self.iip_dbm, self.slopes = v, {"f1+f2": 2.0}

    monkeypatch.setattr(hb, "SOURCES", order)
    monkeypatch.setattr(figures, "iip2", lambda net, hs, source, n: R(values[source]))
    out = figures.iip2_both(None, None)
    assert out["iip2_dbm"] == 38.0
    assert out[f"iip2_{order[0]}_dbm"] == 38.0 and out[f"iip2_{order[1]}_dbm"] == 45.0


def test_resistor_network_textbook_nf(tmp_path):
    """Each half: source 50 ohm, series R1 to the output, R2 from it to ground, at
    T0 = 290 K without chokes: F = 1 + R1/Rs + (Rs + R1)^2 / (Rs R2). ngspice's
    .noise gives the resistors' output noise; the model's network gives the gain."""
    r1, r2 = 30.0, 200.0
    deck = tmp_path / "rnet.sp"
    deck.write_text(f"""* resistor-only network for the model's noise path
.include {ROOT / 'benches' / 'fixtures.spice'}
xsrc emfd emfc inp inn 0 srcdiff
vsd emfd 0 dc 0 ac 1
vsc emfc 0 dc 0 ac 0
r1p inp outp {r1}
r1n inn outn {r1}
r2p outp 0 {r2}
r2n outn 0 {r2}
.temp 16.85
.control
noise v(outp,outn) vsd lin 11 100e6 600e6 1
setplot noise1
write noise.raw all
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True)
    p = find_plot(read_raw(tmp_path / "noise.raw"), "noise spectral density")
    f = p.scale.real
    contrib = noise.device_totals(noise.contributions(p))
    g1, g2 = 1 / r1, 1 / r2
    y = np.eye(halves.N_NODES)        # the gates: unused nodes, tied down
    for a, c in ((0, 2), (1, 3)):
        y[a, a], y[a, c], y[c, a], y[c, c] = g1, -g1, -g1, g1 + g2
    grid = 50e6 * np.arange(13)
    net = halves.Network(grid, np.repeat(y[None].astype(complex), 13, 0), halves.Charge.none())
    factor, shares = figures.noise_factor(net, f, contrib, chokes=False)
    textbook = 1 + r1 / RS + (RS + r1) ** 2 / (RS * r2)
    assert factor == pytest.approx(np.full(len(f), textbook), rel=1e-6)
    assert sum(shares.values()) == pytest.approx(textbook - 1, rel=1e-6)
