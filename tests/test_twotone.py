"""Two-tone code on polynomials whose intercepts are textbook values.

Input convention of these tests: each tone has peak amplitude A at the polynomial's
input and power P = A^2 / (2 R) into R = 50 ohm; so Pin [dBm] = 10 log10(A^2 / (2 R) / 1 mW)
and an intercept amplitude A_ip maps to dBm the same way.
"""

import numpy as np
import pytest

from rfmeas.twotone import (SlopeError, fit_slope, iip3_one_level, intercept_dbm, mixing_products,
                            tone_amplitudes, two_tone_iip2, two_tone_iip3)

R = 50.0
F1, F2 = 450e6, 455e6
T0, T1 = 20e-9, 420e-9            # two periods of the 5 MHz spacing
PINS = [-35.0, -30.0, -25.0]


def amp(p_dbm):
    return np.sqrt(2 * R * 1e-3 * 10 ** (p_dbm / 10))


def dbm(a):
    return 10 * np.log10(a ** 2 / (2 * R) / 1e-3)


def times(seed=1):
    """Non-uniform sample times over [0, T1], steps of 5 to 15 ps, as a simulator's."""
    steps = 10e-12 * (0.5 + np.random.default_rng(seed).random(int(T1 / 10e-12) + 100))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(t[t < T1], T1)


def two_tones(t, a, f1=F1, f2=F2):
    return a * np.cos(2 * np.pi * f1 * t + 0.3) + a * np.cos(2 * np.pi * f2 * t - 1.1)


def poly_runs(coeffs, pins=PINS):
    t = times()
    return [(t, sum(c * two_tones(t, amp(p)) ** k for k, c in enumerate(coeffs))) for p in pins]


def spur_runs(slope3, pins=PINS, freqs=(2 * F1 - F2, 2 * F2 - F1)):
    """Fundamentals of gain 10 plus tones at `freqs` growing as A**slope3."""
    t = times()
    runs = []
    for p in pins:
        a = amp(p)
        v = 10 * two_tones(t, a) + sum(np.cos(2 * np.pi * f * t) * 1e3 * a ** slope3 for f in freqs)
        runs.append((t, v))
    return runs


def test_cubic_gives_textbook_iip3():
    a1, a3 = 10.0, -0.5
    res = two_tone_iip3(PINS, poly_runs([0, a1, 0, a3]), F1, F2, T0, T1)
    expect = dbm(np.sqrt(4 / 3 * abs(a1 / a3)))
    assert res.iip_dbm == pytest.approx(expect, abs=0.05)
    for name in ("2f1-f2", "2f2-f1"):
        assert res.slopes[name] == pytest.approx(3, abs=0.01)
        assert res.iips_dbm[name] == pytest.approx(expect, abs=0.05)
    assert res.pins_dbm[res.mid] == -30.0


def test_one_level_gives_the_middle_power_intercepts():
    """iip3_one_level on the middle power's run alone gives two_tone_iip3's intercepts
    exactly (a cubic with a drift of the fit, as the twotone bench takes it)."""
    runs = poly_runs([0, 10.0, 0.3, -0.5])
    res = two_tone_iip3(PINS, runs, F1, F2, T0, T1, drift=3)
    one = iip3_one_level(PINS[res.mid], runs[res.mid], F1, F2, T0, T1, drift=3)
    assert one == res.iips_dbm
    assert min(one.values()) == res.iip_dbm


def test_quadratic_gives_textbook_iip2():
    a1, a2 = 10.0, 0.2
    res = two_tone_iip2(PINS, poly_runs([0, a1, a2]), F1, F2, T0, T1)
    expect = dbm(abs(a1 / a2))
    assert res.iip_dbm == pytest.approx(expect, abs=0.05)
    assert res.iips_dbm["f2-f1"] == pytest.approx(expect, abs=0.05)
    assert res.slopes["f1+f2"] == pytest.approx(2, abs=0.01)


@pytest.mark.parametrize("slope", [1.0, 2.0, 5.0])
def test_wrong_im3_slope_is_refused(slope):
    msg = f"2f1-f2 grows {slope:.3f} dB/dB; 2f2-f1 grows {slope:.3f} dB/dB over -35..-25 dBm"
    with pytest.raises(SlopeError, match=msg + ", outside 3 \\+/- 0.3"):
        two_tone_iip3(PINS, spur_runs(slope), F1, F2, T0, T1)
    two_tone_iip3(PINS, spur_runs(3.0), F1, F2, T0, T1)      # the same data at slope 3 passes


def test_second_order_spurs_fail_iip3_and_cubic_fails_iip2():
    # a pure quadratic: the IM3 frequencies hold only the fit's floor, growing ~1 dB/dB
    with pytest.raises(SlopeError):
        two_tone_iip3(PINS, poly_runs([0, 10.0, 0.2]), F1, F2, T0, T1)
    with pytest.raises(SlopeError, match="f1\\+f2"):
        two_tone_iip2(PINS, spur_runs(3.0, freqs=(F1 + F2,)), F1, F2, T0, T1)


def test_drift_terms_take_a_slow_start_out_of_iip3():
    """DR13: a choke's (40 ns) and a coupling corner's (0.3 us) start-up still running
    in a short window leaks into IM3 and bends its slope; drift terms take it out."""
    a1, a3 = 10.0, -4 / 3 * 10.0          # IIP3 +10 dBm: IM3 -80 dBc at -35 dBm
    t = times()
    runs = []
    for p in PINS:
        a = amp(p)
        x = two_tones(t, a) + a * (0.08 * np.exp(-t / 40e-9) + 0.01 * np.exp(-t / 300e-9))
        runs.append((t, a1 * x + a3 * x ** 3))
    window = (100e-9, 300e-9)             # one period of the spacing after 100 ns
    with pytest.raises(SlopeError):
        two_tone_iip3(PINS, runs, F1, F2, *window)
    res = two_tone_iip3(PINS, runs, F1, F2, *window, drift=3)
    assert res.iip_dbm == pytest.approx(10.0, abs=0.05)
    for name in ("2f1-f2", "2f2-f1"):
        assert res.slopes[name] == pytest.approx(3, abs=0.01)


def test_swapped_tones_give_the_same_answer():
    runs = poly_runs([0.01, 10.0, 0.2, -0.5])
    for fn in (two_tone_iip3, two_tone_iip2):
        a, b = fn(PINS, runs, F1, F2, T0, T1), fn(PINS, runs, F2, F1, T0, T1)
        assert a.iip_dbm == b.iip_dbm and (a.f1, a.f2) == (b.f1, b.f2) == (F1, F2)
    # the powers in another order: the same
    rev = two_tone_iip3(PINS[::-1], runs[::-1], F2, F1, T0, T1)
    assert rev.iip_dbm == two_tone_iip3(PINS, runs, F1, F2, T0, T1).iip_dbm


def test_tone_amplitudes_recovers_phase_and_amplitude():
    t = times()
    v = 0.25 + 2 * np.cos(2 * np.pi * F1 * t + 0.7) + 1e-3 * np.sin(2 * np.pi * F2 * t)
    a = tone_amplitudes(t, v, [0.0, F1, F2], T0, T1)
    np.testing.assert_allclose(a, [0.25, 2 * np.exp(0.7j), -1e-3j], atol=1e-12)


def test_window_must_be_whole_periods():
    t = times()
    with pytest.raises(ValueError, match="whole number"):
        tone_amplitudes(t, t, [F1, F2], T0, T1 - 50e-9)
    with pytest.raises(ValueError, match="whole number"):
        two_tone_iip3(PINS, poly_runs([0, 1, 0, 1]), F1, F2, T0, T1 - 1e-12)
    coarse = np.arange(0, T1 + 1e-13, 2.5e-9)        # 400 MS/s: 1800 MHz sits on Nyquist
    with pytest.raises(ValueError, match="ill-conditioned"):
        tone_amplitudes(coarse, np.cos(2 * np.pi * F1 * coarse), mixing_products(F1, F2, 5), T0, T1)
    with pytest.raises(ValueError, match="tone plan"):
        two_tone_iip3(PINS, poly_runs([0, 1, 0, 1]), 100e6, 300e6, T0, T1)


def test_mixing_products_and_small_formulas():
    p = mixing_products(F1, F2, 5)
    brute = {abs(m * F1 + n * F2) for m in range(-5, 6) for n in range(-5, 6)
             if abs(m) + abs(n) <= 5}
    assert p == sorted(brute) and p[0] == 0.0
    assert {2 * F1 - F2, F1 + F2, F2 - F1, 5 * F2} <= set(p)
    assert intercept_dbm(-20, 1.0, 1e-3, 3) == pytest.approx(10.0)
    assert fit_slope([0, 1, 2], [5, 8, 11]) == pytest.approx(3.0)
