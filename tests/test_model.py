"""The behavioural model (model/) against answers the tests make themselves.

DR5: a synthetic cubic M1 whose IM3 vanishes at the output when gm5 = gm1 N_G
(M1's distortion cancels like its channel noise) and takes its hand-computed
value when it does not. DR12: an error figure is the absolute difference, so a
model 6 dB too low (or high) fails the locked 1.5 dB. A resistor-only network
gives its textbook noise figure through the model's noise path. Every worst-pick
is tried with unequal values in both orders. The model follows the netlist: its
CS-gate nodes are the gates of M5's slices in cells/cs_pair.spice, its deck
instantiates lna with the gain-mode controls at the run's mode, and the
cancelling holds with a slice off (mid mode) as with all three on.
"""

from __future__ import annotations

import subprocess
import tomllib
from pathlib import Path

import re

import numpy as np
import pytest

from model import blocks, figures, halves, hb
from rfmeas import noise, twotone
from rfmeas.raw import find_plot, read_raw

ROOT = Path(__file__).resolve().parent.parent
RS = 50.0
N_PF, N_G = 0.25, 3.0
GM1 = 1 / (RS * (1 - N_PF))          # gm1 (1 - N_PF) Rs = 1: the match
R_L = 50.0
F0, N = 5e6, 1024
GRID = F0 * np.arange(N // 2 + 1)


def _im3_ratio(gm5: float, a3: float, emf: float, shares=halves.EVEN) -> tuple[float, float]:
    """|IM3(2f1 - f2)| / |fundamental(f1)| at the differential output, model."""
    net = halves.ideal_network(GRID, GM1, N_PF, N_G, gm5, R_L, shares=shares)
    half = halves.ideal_half(GM1, N_PF, N_G, gm5, m1_cube=a3, shares=shares)
    ss = hb.solve(net, {"p": half, "n": half}, "grounded", [(450e6, emf), (455e6, emf)], F0, N,
                  chokes=False)
    t, v = ss.time()
    amps = twotone.tone_amplitudes(t, v, [450e6, 445e6], 0.0, 1 / F0)
    return abs(amps[1]) / abs(amps[0]), abs(amps[0])


SHARES = {"high": halves.EVEN, "mid": halves.MID}


@pytest.mark.parametrize("mode", SHARES)
def test_m1_cubic_cancels_at_gm5_equal_gm1_ng(mode):
    """DR5: M1's cubic leaves no IM3 at gm5 = gm1 N_G (with the input node solved),
    gm5 shared by three slices or by two with the third off."""
    ratio, fund = _im3_ratio(GM1 * N_G, a3=-0.5, emf=0.02, shares=SHARES[mode])
    assert fund > 0.01
    assert ratio < 1e-12


@pytest.mark.parametrize("mode", SHARES)
@pytest.mark.parametrize("off", [0.8, 1.2])
def test_m1_cubic_im3_off_cancellation(off, mode):
    """Away from gm5 = gm1 N_G the IM3 is (3/8) a3 (N_G - gm5/gm1) A^2 / (N_G gm1 + gm5)
    with A = emf/4 each tone at a pin, the hand result of the half-circuit at the match."""
    gm5, a3, emf = off * GM1 * N_G, -0.5, 0.004
    ratio, _ = _im3_ratio(gm5, a3, emf, shares=SHARES[mode])
    a = emf / 4
    expected = abs(3 / 8 * a3 * (N_G - gm5 / GM1) * a ** 2 / (N_G * GM1 + gm5))
    assert ratio == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("mode", SHARES)
def test_match_and_cancel_terms(mode):
    half = halves.ideal_half(GM1, N_PF, N_G, GM1 * N_G, shares=SHARES[mode])
    assert half.match(RS) == pytest.approx(1.0)
    assert half.cancel() == pytest.approx(1.0)
    assert half.n_pf == pytest.approx(N_PF) and half.n_g == pytest.approx(N_G)


def test_m5_square_enters_through_its_own_slice():
    """A slice's M5 square law is evaluated at that slice's own gate: with each
    gate a divider of its own C5 (a conductance g_c5,k) against a load g_l, so
    c_k = v g_c5,k / (g_c5,k + g_l), the output's IM2 from slice k's square law
    alone scales as the square of its divider."""
    f1, f2, f0, n = 200e6, 250e6, 50e6, 128
    grid = f0 * np.arange(n // 2 + 1)
    g_c5, g_l = (1e-2, 2e-2, 4e-2), 1e-2
    net = halves.ideal_network(grid, GM1, N_PF, N_G, GM1 * N_G, R_L, g_c5=g_c5)
    for c5s in (h[4] for h in halves.HALF_NODES.values()):
        for c5 in c5s:
            net.y[:, c5, c5] += g_l
    divider = np.array(g_c5) / (np.array(g_c5) + g_l)
    plain = halves.ideal_half(GM1, N_PF, N_G, GM1 * N_G)
    im2 = []
    for k in range(3):
        cs = tuple(halves.Poly.of(2, {(1, 0): GM1 * N_G / 3, (2, 0): 0.05 if j == k else 0.0})
                   for j in range(3))
        half = halves.Half(plain.pin, plain.gate, plain.other, plain.out, cs)
        # the p half's square law alone, so its IM2 reaches the differential output
        ss = hb.solve(net, {"p": half, "n": plain}, "grounded", [(f1, 0.01), (f2, 0.01)], f0, n,
                      chokes=False)
        t, v = ss.time()
        im2.append(abs(twotone.tone_amplitudes(t, v, [f1, f2, f1 + f2], 0.0, 1 / f0)[2]))
    assert im2[0] > 1e-9
    assert np.array(im2) / im2[0] == pytest.approx((divider / divider[0]) ** 2, rel=1e-4)


def test_cross_term_takes_the_other_output():
    """A device between the outputs enters at each output through the other's
    voltage: k o_p o_n into outp, with o_n = -o_p to first order in the
    balanced network, gives the IM2 of -k o_p^2 in outp's own polynomial; with
    the outputs' indices exchanged it would give +k o_p^2 and a product of the
    opposite sign. (Equal to second order: at 1 mV of EMF the higher orders
    stay under 1e-4 of the product.)"""
    f1, f2, f0, n, k = 200e6, 250e6, 50e6, 128, 0.02
    grid = f0 * np.arange(n // 2 + 1)
    net = halves.ideal_network(grid, GM1, N_PF, N_G, GM1 * N_G, R_L)
    plain = halves.ideal_half(GM1, N_PF, N_G, GM1 * N_G)

    def im2(half):
        ss = hb.solve(net, {"p": half, "n": plain}, "grounded", [(f1, 1e-3), (f2, 1e-3)], f0, n,
                      chokes=False)
        t, v = ss.time()
        return twotone.tone_amplitudes(t, v, [f1, f2, f1 + f2], 0.0, 1 / f0)[2]

    cross = halves.Half(plain.pin, plain.gate, plain.other, plain.out, plain.cs,
                        cross=halves.Poly.of(2, {(1, 1): k}))
    own = halves.Half(plain.pin, plain.gate, plain.other,
                      halves.Poly.of(3, {**plain.out.c, (0, 0, 2): -k}), plain.cs)
    assert abs(im2(own)) > 1e-10
    assert im2(cross) == pytest.approx(im2(own), rel=1e-4)


def test_cs_gate_nodes_are_the_slices_gates():
    """The model's CS-gate nodes are exactly the gates of M5's slices in the
    schematic (every M5 instance's gate), a node each."""
    text = (ROOT / "cells" / "cs_pair.spice").read_text()
    gates = {m.group(1) for m in re.finditer(r"^xm5[pn]\S* \S+ (\S+) ", text, re.M)}
    model = {name for h in "pn" for name in blocks.GATES5[h]}
    assert gates == model
    assert [blocks.NETS[g] for g in sorted(model)] == [f"xdut.xcore.xcs.{g}" for g in sorted(model)]


@pytest.mark.parametrize("mode", [1, 2, 3])
def test_block_deck_at_the_run_mode(tmp_path, mode):
    """The block deck instantiates lna with the gain-mode controls, as every
    bench (benches/ac.sp) does and in its order, modeset at the run's mode,
    and holds each of the twelve nodes."""
    text = blocks.deck(tmp_path / "h", tmp_path / "n", 50e6 * np.arange(1, 5), mode=mode)
    bench = (ROOT / "benches" / "ac.sp").read_text()
    for name in ("xdut", "xmode"):
        line = re.search(rf"^{name} .*$", bench, re.M).group(0)
        assert line in text.splitlines()
    assert f".param mode={mode}" in text.splitlines()
    instances = [line.split()[0] for line in text.splitlines() if line.startswith("x")]
    assert instances == ["xdut", "xmode", "xload", "xrunit"]
    for node in blocks.NODES[2:]:
        assert f"@{blocks.HOLD[node]}[dc] = v_{node}" in text
        assert f" {blocks.NETS[node]} " in text
    with pytest.raises(ValueError, match="mode"):
        blocks.deck(tmp_path / "h", tmp_path / "n", 50e6 * np.arange(1, 5), mode=4)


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


CONTROLS = {"vdd", "vss", "en_s2", "en_s3", "en_s2b", "en_s3b", "chg_s2", "chg_s3"}


@pytest.mark.parametrize("cell", ["cg_pair", "ng_mirror", "cs_pair"])
def test_charge_port_sets_hold_every_device(cell):
    """Each device's model nodes lie within one of the charge decks' port sets,
    and so do the model nodes of all the devices on a net of the cell that is
    no model node (a free net such as M1's common gate vbcg, which ties both
    halves' pins and mirror gates); the supplies and the mode controls,
    driven from outside, are AC grounds. The sets stay small: sp's time grows
    as the factorial of its ports."""
    devices = []
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        if line.startswith("x"):
            tokens = [t for t in line.split()[1:] if "=" not in t]
            devices.append((line.split()[0], tokens[:-1]))          # nets, then the model
    model = set(blocks.NODES)
    sets = [set(s) for s in blocks.port_sets()]
    groups = [(name, model.intersection(nets)) for name, nets in devices]
    free = {n for _, nets in devices for n in nets} - model - CONTROLS
    groups += [(net, {n for _, nets in devices if net in nets for n in nets if n in model})
               for net in sorted(free)]
    assert [(name, sorted(nodes)) for name, nodes in groups
            if not any(nodes <= s for s in sets)] == []
    assert max(len(s) for s in sets) <= 7
