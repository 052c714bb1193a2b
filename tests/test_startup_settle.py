"""rfmeas.post.startup on hand-written raw files: which signals it times and which it
holds against the operating point (DR4, DR17).

Each case writes the three files of benches/startup.sp (startop.raw, startfast.raw,
startslow.raw) in ngspice's ASCII form with made-up waveforms: every signal steps
to its operating point at SETTLE_S, except the one a case changes.
"""

import numpy as np
import pytest

from rfmeas.post import startup
import rawfile

OP = {"iref": 136e-6, "vcm": 0.54, "i5p": 5.76e-3, "i5n": 5.76e-3, "i6p": 1.09e-3, "i6n": 1.09e-3}
SETTLE_S = 2e-6
FAST = np.linspace(0, 20e-6, 2001)          # the bench's 20 us run
SLOW = np.linspace(0, 1.02e-3, 1021)        # and its 1 ms ramp


def write_raw(path, plotname, scale, vectors):
    rawfile.write_raw(path, plotname, scale, vectors, title="startup")


def settled(t, value):
    """0 before SETTLE_S, the value after."""
    return np.where(t < SETTLE_S, 0.0, value)


def run(folder, fast=None):
    """Write a clean run, with the fast run's signals replaced by those in `fast`; startup's figures."""
    write_raw(folder / "startop.raw", "Operating Point", ("op_iref", "notype", [OP["iref"]]),
              {f"op_{name}": [value] for name, value in OP.items() if name != "iref"})
    signals = {name: settled(FAST, value) for name, value in OP.items()}
    signals.update(fast or {})
    signals["pdd"] = settled(FAST, 20e-3)
    write_raw(folder / "startfast.raw", "Transient Analysis", ("time", "time", FAST), signals)
    write_raw(folder / "startslow.raw", "Transient Analysis", ("time", "time", SLOW),
              {name: settled(SLOW, value) for name, value in OP.items()})
    return startup(folder)


def test_clean_run_settles_when_its_signals_do(tmp_path):
    out = run(tmp_path)
    assert out["settle_us"] == pytest.approx(SETTLE_S * 1e6)
    assert out["power_mw"] == pytest.approx(20.0)
    assert all(out[f"final_err_{name}_pct"] < 1e-6 for name in OP)


def test_m5_current_is_timed(tmp_path):
    """I5 of one half 2 % low until 10 us, then halving every 2 us: 0.06 % off its
    operating point in the end, within 1 % of that final value from 11.8 us, while
    iref and the output CM settled at 2 us: the settle time is I5's (the slow trim
    of DR17)."""
    tail = OP["i5n"] * (1 - 0.02 * 0.5 ** (np.maximum(FAST - 10e-6, 0) / 2e-6))
    out = run(tmp_path, {"i5n": np.where(FAST < SETTLE_S, 0.0, tail)})
    assert out["final_err_i5n_pct"] < 0.1
    assert out["settle_us"] == pytest.approx(10 + 2 * np.log2(0.02 / (0.01 + 0.02 * 0.5 ** 4.875)), abs=0.02)


def test_final_m6_current_off_its_operating_point_takes_the_whole_run(tmp_path):
    """I6 of one half settled, but 2 % off its operating point: the whole run."""
    out = run(tmp_path, {"i6p": settled(FAST, 1.02 * OP["i6p"])})
    assert out["final_err_i6p_pct"] == pytest.approx(2.0)
    assert out["settle_us"] == pytest.approx(20.0)


def test_m6_current_is_held_but_not_timed(tmp_path):
    """I6 2 % above its operating point until 15 us, then at it within 0.5 us: I6
    enters the final check only, so the settle time stays iref's and vcm's."""
    tail = OP["i6p"] * (1 + 0.02 * np.exp(-np.maximum(FAST - 15e-6, 0) / 0.5e-6))
    out = run(tmp_path, {"i6p": np.where(FAST < SETTLE_S, 0.0, tail)})
    assert out["final_err_i6p_pct"] < 0.01
    assert out["settle_us"] == pytest.approx(SETTLE_S * 1e6)


def test_old_rule_signals_still_hold(tmp_path):
    """The output CM 2 % off its operating point in the end: the whole run, as before."""
    out = run(tmp_path, {"vcm": settled(FAST, 1.02 * OP["vcm"])})
    assert out["settle_us"] == pytest.approx(20.0)
