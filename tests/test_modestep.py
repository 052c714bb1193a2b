"""rfmeas.post.modestep on hand-written raw files: each step's excursion of the
output common mode and its settling (DR18), and no figure for a step that does
not settle in its dwell.

Each case writes the bench's two files (modestep_plan.raw, modestep.raw) in
ngspice's ASCII form: a 0.5 us lead, four moves 3 us apart, vcm at 0.51 V with
a made-up transient after each move.
"""

import numpy as np
import pytest

from rfmeas.post import BenchError, main, modestep
import rawfile

STEP = 2e-9                                       # the bench's longest step
T = np.arange(6251) * STEP                        # 0 to 12.5 us
LEAD, DWELL = T[250], T[1500]                     # 0.5 us, 3 us
MOVES = [T[250 + 1500 * k] for k in range(4)]     # points of the grid, as ngspice's breakpoints
FIRST = np.exp(-STEP / 100e-9)                    # a 100 ns decay at the first point after a move
VCM = 0.51


def write_raw(path, plotname, scale, vectors):
    rawfile.write_raw(path, plotname, scale, vectors, title="modestep")


def pulse(height, tau, after=0.0):
    """A decaying step at each move: height (V) times exp(-(t - move)/tau), plus
    `after` (V) that stays from the move on."""
    vcm = np.full_like(T, VCM)
    level = VCM
    for move in MOVES:
        dt = T - move
        on = dt > 0                       # the move's edge starts at the move
        vcm[on] = level + after + height * np.exp(-dt[on] / tau)
        level += after
    return vcm


def write(folder, vcm, t=T):
    write_raw(folder / "modestep_plan.raw", "Operating Point", ("lead", "notype", [LEAD]),
              {"dwell": [DWELL], **{f"move{k}": [m] for k, m in enumerate(MOVES, 1)}})
    write_raw(folder / "modestep.raw", "Transient Analysis", ("time", "time", t), {"vcm": vcm})


def test_decaying_steps(tmp_path):
    """A 40 mV jump decaying with 100 ns: the excursion its first point 2 ns
    after the move; within 5 mV from 100 ns ln(8) = 208 ns, the first point
    after it on the 2 ns grid."""
    write(tmp_path, pulse(0.04, 100e-9))
    out = modestep(tmp_path)
    for k in range(1, 5):
        assert out[f"excursion_step{k}_mv"] == pytest.approx(40 * FIRST, rel=1e-6)
        assert out[f"settle_step{k}_us"] == pytest.approx(0.1 * np.log(8), abs=0.0025)
    assert out["excursion_max_mv"] == pytest.approx(40 * FIRST, rel=1e-6)
    assert out["settle_max_us"] == max(out[f"settle_step{k}_us"] for k in range(1, 5))


def test_final_value_is_the_dwells_end(tmp_path):
    """Each step leaves vcm 20 mV higher for good: the excursion counts from the
    value before the move (60 mV with a 40 mV jump on top), the settling towards
    the new level (a 40 mV jump again)."""
    write(tmp_path, pulse(0.04, 100e-9, after=0.02))
    out = modestep(tmp_path)
    assert out["excursion_step3_mv"] == pytest.approx(20 + 40 * FIRST, rel=1e-6)
    assert out["settle_step3_us"] == pytest.approx(0.1 * np.log(8), abs=0.0025)


def test_worst_step_is_taken(tmp_path):
    """Step 3 alone swings 300 mV with a 400 ns tail: the worst of both figures."""
    vcm = pulse(0.04, 100e-9)
    dt = T - MOVES[2]
    third = (dt > 0) & (T <= MOVES[3])
    vcm[third] = VCM + 0.3 * np.exp(-dt[third] / 400e-9)
    write(tmp_path, vcm)
    out = modestep(tmp_path)
    assert out["excursion_max_mv"] == pytest.approx(300 * np.exp(-STEP / 400e-9), rel=1e-6)
    # the last exit from 5 mV of the dwell's end value, 0.3 exp(-3 us/400 ns) above VCM
    settle = -0.4 * np.log((0.005 + 0.3 * np.exp(-DWELL / 400e-9)) / 0.3)
    assert out["settle_max_us"] == out["settle_step3_us"] == pytest.approx(settle, abs=0.0025)
    assert out["settle_step1_us"] < 0.21


def test_step_without_transient_settles_at_once(tmp_path):
    write(tmp_path, np.full_like(T, VCM))
    out = modestep(tmp_path)
    assert out["excursion_max_mv"] == 0
    assert out["settle_max_us"] == 0


def test_never_settling_step_gives_no_figure(tmp_path):
    """Step 2's vcm decays with 2 us from 200 mV: 5 mV off its value at the
    dwell's end until 2.79 us after the move, inside the dwell's last quarter:
    not settled, no figure."""
    vcm = pulse(0.04, 100e-9)
    dt = T - MOVES[1]
    second = (dt > 0) & (T <= MOVES[2])
    vcm[second] = VCM + 0.2 * np.exp(-dt[second] / 2e-6)
    write(tmp_path, vcm)
    with pytest.raises(BenchError, match="step 2.*not settled"):
        modestep(tmp_path)


def test_ringing_to_the_end_gives_no_figure(tmp_path):
    """A 10 mV ring that lasts the whole last dwell is never within 5 mV."""
    vcm = pulse(0.04, 100e-9)
    last = T > MOVES[3]
    vcm[last] += 0.01 * np.sin(2 * np.pi * 5e6 * (T[last] - MOVES[3]))
    write(tmp_path, vcm)
    with pytest.raises(BenchError, match="step 4.*not settled"):
        modestep(tmp_path)


def test_short_run_gives_no_figure(tmp_path):
    short = T < MOVES[3] + 2e-6
    write(tmp_path, pulse(0.04, 100e-9)[short], T[short])
    with pytest.raises(BenchError, match="before the last dwell's end"):
        modestep(tmp_path)


def test_unsettled_start_gives_no_figure(tmp_path):
    vcm = pulse(0.04, 100e-9)
    vcm[T < LEAD] += np.linspace(0, 0.02, int((T < LEAD).sum()))
    write(tmp_path, vcm)
    with pytest.raises(BenchError, match="before the first move"):
        modestep(tmp_path)


def test_missing_vector_gives_no_figure(tmp_path):
    write_raw(tmp_path / "modestep_plan.raw", "Operating Point", ("lead", "notype", [LEAD]),
              {"dwell": [DWELL], **{f"move{k}": [m] for k, m in enumerate(MOVES[:3], 1)}})
    write_raw(tmp_path / "modestep.raw", "Transient Analysis", ("time", "time", T), {"vcm": pulse(0.04, 100e-9)})
    with pytest.raises(KeyError):
        modestep(tmp_path)


def test_post_exits_non_zero_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    """Through the post's entry: the operating-point check passes on its own
    files, then the unsettled step 2 leaves the output without a single
    `name = value` line, and the exit code is 1."""
    vcm = pulse(0.04, 100e-9)
    dt = T - MOVES[1]
    second = (dt > 0) & (T <= MOVES[2])
    vcm[second] = VCM + 0.2 * np.exp(-dt[second] / 2e-6)
    write(tmp_path, vcm)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("rfmeas.post.opcheck.run_checks", lambda *args: [])
    assert main(["modestep"]) == 1
    printed = capsys.readouterr().out
    assert "not settled" in printed
    assert " = " not in printed
