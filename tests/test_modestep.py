"""rfmeas.post.modestep (and ctrlstep) on hand-written raw files: the moves read
from the core's enables and held against the requests, each move's excursion of
the output common mode and its settling in its span (DR18), the time from each
request to the block's last move for it, and no figure for a missing, extra or
misplaced move, a request during a sequence, a run that ends within a dwell of
its last move, or a move that does not settle.

Each case writes the bench's files in ngspice's ASCII form: the plan (rst_n's
release with the request of high, then mid, low, mid, high), the transient
(vcm at 0.51 V with a made-up transient after each move, en_s2 and en_s3 at
1.2 V logic levels) and the operating point (both slices off). The moves as
the control block makes them: the reset walk's slice 2 and slice 3 on, 3 us
apart; then one move 0.17 us after each request. Each move begins with its
slice's chg pulse (chg2, chg3), whose enable flips ENFLIP into it; the pulse
lasts PULSE.
"""

import numpy as np
import pytest

from rfmeas.post import BenchError, ctrlstep, main, modestep
import rawfile

STEP = 2e-9                                        # the bench's longest step
T = np.arange(14751) * STEP                        # 0 to 29.5 us
VDD = 1.2
VCM = 0.51
PERIOD = 1 / 27e6
DWELL = 81 * PERIOD                                # 3 us
RELEASE = 150e-9
REQUESTS = [(15.5e-6, 1), (19e-6, 2), (22.5e-6, 1), (26e-6, 0)]
# each move at a point of the grid, where the enable is at vdd/2 between its levels
MOVES = [T[k] for k in (4565, 6065, 7835, 9585, 11335, 13085)]
SLICE = ["en2", "en3", "en3", "en2", "en2", "en3"]      # on, on, off, off, on, on
UP = [True, True, False, False, True, True]
ENFLIP = 593 * STEP                                # about A = 32 clocks: the enable's flip in its pulse
PULSE = 1259 * STEP                                # about A + B = 68 clocks: the pulse
FIRST = np.exp(-STEP / 100e-9)                     # a 100 ns decay at the first point after a move


def write_raw(path, plotname, scale, vectors):
    rawfile.write_raw(path, plotname, scale, vectors, title="modestep")


def enables(moves=MOVES, slices=SLICE, up=UP):
    """The enables and the chg pulses: each move's pulse from the move for
    PULSE, its enable's flip ENFLIP into it."""
    levels = {"en2": np.zeros_like(T), "en3": np.zeros_like(T), "chg2": np.zeros_like(T),
              "chg3": np.zeros_like(T)}
    for move, name, rise in zip(moves, slices, up):
        flip = move + ENFLIP
        levels[name][T > flip] = VDD if rise else 0.0
        levels[name][np.isclose(T, flip, rtol=0, atol=STEP / 10)] = VDD / 2
        chg = levels["chg" + name[2:]]
        chg[(T > move) & (T < move + PULSE)] = VDD
        chg[np.isclose(T, move, rtol=0, atol=STEP / 10)] = VDD / 2
        chg[np.isclose(T, move + PULSE, rtol=0, atol=STEP / 10)] = VDD / 2
    return levels


def pulse(height, tau, after=0.0, moves=MOVES):
    """A decaying step at each move: height (V) times exp(-(t - move)/tau), plus
    `after` (V) that stays from the move on."""
    vcm = np.full_like(T, VCM)
    level = VCM
    for move in moves:
        dt = T - move
        on = dt > 0
        vcm[on] = level + after + height * np.exp(-dt[on] / tau)
        level += after
    return vcm


def write_plan(folder, name="modestep_plan.raw", release=RELEASE, requests=REQUESTS, mode0=0):
    vectors = {"release": [release], "mode_req0": [mode0], "dwell_block": [DWELL], "supply": [VDD]}
    for k, (time, mode) in enumerate(requests, 1):
        vectors[f"req{k}"] = [time]
        vectors[f"mode_req{k}"] = [mode]
    write_raw(folder / name, "Operating Point", ("period", "notype", [PERIOD]), vectors)


def write_op(folder, n_on=1, v_cmo=VCM):
    write_raw(folder / "op.raw", "Operating Point", ("n_on", "notype", [n_on]), {"v_cmo": [v_cmo]})


def write(folder, vcm, t=T, en=None, name="modestep", **plan):
    en = enables() if en is None else en
    n = len(t)
    write_plan(folder, f"{name}_plan.raw", **plan)
    write_raw(folder / f"{name}.raw", "Transient Analysis", ("time", "time", t),
              {"vcm": vcm[:n], "en2": en["en2"][:n], "en3": en["en3"][:n], "chg2": en["chg2"][:n],
               "chg3": en["chg3"][:n]})
    write_op(folder, v_cmo=vcm[0])


def test_decaying_steps(tmp_path):
    """A 40 mV jump decaying with 100 ns at each of the six moves: the excursion
    its first point 2 ns after the move; within 5 mV from 100 ns ln(8) = 208 ns,
    the first point after it on the 2 ns grid. Each request's last move begins
    170 ns after it and ends PULSE later; the reset walk's last move ends
    11.98 us + PULSE after rst_n's release."""
    write(tmp_path, pulse(0.04, 100e-9))
    out = modestep(tmp_path)
    for k in range(1, 7):
        assert out[f"excursion_step{k}_mv"] == pytest.approx(40 * FIRST, rel=1e-6)
        assert out[f"settle_step{k}_us"] == pytest.approx(0.1 * np.log(8), abs=0.0025)
    assert "excursion_step7_mv" not in out
    assert out["excursion_max_mv"] == pytest.approx(40 * FIRST, rel=1e-6)
    assert out["settle_max_us"] == max(out[f"settle_step{k}_us"] for k in range(1, 7))
    for k, (time, _) in enumerate(REQUESTS, 1):
        assert out[f"request_to_mode_req{k}_us"] == pytest.approx((MOVES[k + 1] + PULSE - time) * 1e6)
    assert out["request_to_mode_us"] == pytest.approx(0.17 + PULSE * 1e6, abs=1e-9)
    assert out["request_to_mode_reset_us"] == pytest.approx((MOVES[1] + PULSE - RELEASE) * 1e6)


def test_final_value_is_the_spans_end(tmp_path):
    """Each move leaves vcm 20 mV higher for good: the excursion counts from the
    value at the move (60 mV with a 40 mV jump on top), the settling towards the
    new level (a 40 mV jump again)."""
    write(tmp_path, pulse(0.04, 100e-9, after=0.02))
    out = modestep(tmp_path)
    assert out["excursion_step3_mv"] == pytest.approx(20 + 40 * FIRST, rel=1e-6)
    assert out["settle_step3_us"] == pytest.approx(0.1 * np.log(8), abs=0.0025)


def test_worst_step_is_taken(tmp_path):
    """Step 4 alone swings 300 mV with a 400 ns tail: the worst of both figures."""
    vcm = pulse(0.04, 100e-9)
    dt = T - MOVES[3]
    fourth = (dt > 0) & (T <= MOVES[4])
    vcm[fourth] = VCM + 0.3 * np.exp(-dt[fourth] / 400e-9)
    write(tmp_path, vcm)
    out = modestep(tmp_path)
    assert out["excursion_max_mv"] == out["excursion_step4_mv"] == pytest.approx(
        300 * np.exp(-STEP / 400e-9), rel=1e-6)
    # the last exit from 5 mV of the span's end value, 0.3 exp(-3.5 us/400 ns) above VCM
    span = MOVES[4] - MOVES[3]
    settle = -0.4 * np.log((0.005 + 0.3 * np.exp(-span / 400e-9)) / 0.3)
    assert out["settle_max_us"] == out["settle_step4_us"] == pytest.approx(settle, abs=0.0025)
    assert out["settle_step1_us"] < 0.21


def test_step_without_transient_settles_at_once(tmp_path):
    write(tmp_path, np.full_like(T, VCM))
    out = modestep(tmp_path)
    assert out["excursion_max_mv"] == 0
    assert out["settle_max_us"] == 0


def test_never_settling_step_gives_no_figure(tmp_path):
    """Step 2's vcm decays with 2 us from 200 mV: its span, to step 3, lasts
    3.54 us, and vcm leaves 5 mV of the span's end value until 3.27 us after the
    move, in the last quarter of a dwell before the span's end: not settled."""
    vcm = pulse(0.04, 100e-9)
    dt = T - MOVES[1]
    second = (dt > 0) & (T <= MOVES[2])
    vcm[second] = VCM + 0.2 * np.exp(-dt[second] / 2e-6)
    write(tmp_path, vcm)
    with pytest.raises(BenchError, match="step 2.*not settled"):
        modestep(tmp_path)


def test_ringing_to_the_end_gives_no_figure(tmp_path):
    """A 10 mV ring that lasts the whole last span is never within 5 mV."""
    vcm = pulse(0.04, 100e-9)
    last = T > MOVES[5]
    vcm[last] += 0.01 * np.sin(2 * np.pi * 5e6 * (T[last] - MOVES[5]))
    write(tmp_path, vcm)
    with pytest.raises(BenchError, match="step 6.*not settled"):
        modestep(tmp_path)


def test_short_run_gives_no_figure(tmp_path):
    """The run ends 2 us after the last move, within the block's dwell."""
    short = T < MOVES[5] + 2e-6
    write(tmp_path, pulse(0.04, 100e-9)[short], T[short])
    with pytest.raises(BenchError, match="less than the block's dwell"):
        modestep(tmp_path)


def test_unsettled_start_gives_no_figure(tmp_path):
    vcm = pulse(0.04, 100e-9)
    before = T < MOVES[0]
    vcm[before] += np.linspace(0, 0.02, int(before.sum()))
    write(tmp_path, vcm)
    with pytest.raises(BenchError, match="before the first move"):
        modestep(tmp_path)


def test_missing_move_gives_no_figure(tmp_path):
    """The reset walk stops at mid: slice 3 never comes on, and the request of
    mid then finds nothing to do either."""
    en = enables(MOVES[:1] + MOVES[3:], SLICE[:1] + SLICE[3:], UP[:1] + UP[3:])
    write(tmp_path, pulse(0.04, 100e-9), en=en)
    with pytest.raises(BenchError, match=r"request 0 \(high.*\[en_s2 on\].*\[en_s2 on, en_s3 on\].*missing"):
        modestep(tmp_path)


def test_moves_out_of_order_give_no_figure(tmp_path):
    """The request of low takes slice 2 off with slice 3 still on: a move out of
    order (the request of mid then takes slice 3 off)."""
    slices = SLICE[:2] + ["en2", "en3"] + SLICE[4:]
    moves = MOVES[:2] + [MOVES[3] - 1e-6, MOVES[3]] + MOVES[4:]
    en = enables(moves, slices, UP)
    write(tmp_path, pulse(0.04, 100e-9, moves=moves), en=en)
    with pytest.raises(BenchError, match=r"request 1 \(mid"):
        modestep(tmp_path)


def test_request_during_a_sequence_gives_no_figure(tmp_path):
    """The request of mid comes 2 us after the reset walk's last move, within its
    dwell."""
    requests = [(MOVES[1] + 2e-6, 1)] + REQUESTS[1:]
    moves = MOVES[:2] + [T[int(round((requests[0][0] + 0.17e-6) / STEP))]] + MOVES[3:]
    write(tmp_path, pulse(0.04, 100e-9, moves=moves), en=enables(moves), requests=requests)
    with pytest.raises(BenchError, match="before the block has finished"):
        modestep(tmp_path)


def test_operating_point_not_the_reset_state_gives_no_figure(tmp_path):
    write(tmp_path, pulse(0.04, 100e-9))
    write_op(tmp_path, n_on=2)
    with pytest.raises(BenchError, match="2 slices on"):
        modestep(tmp_path)
    write_op(tmp_path, v_cmo=VCM + 0.01)
    with pytest.raises(BenchError, match="not the transient's start"):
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


def write_ctrlstep(folder, off_start=0, off_end=0, t_end=3.22e-6):
    """ctrlstep: one move (low -> mid) 0.12 us into a run that starts after rst_n's
    release (the plan's release negative) with the request of mid."""
    move = T[60]
    keep = T <= t_end
    en = enables([move], ["en2"], [True])
    write(folder, pulse(0.04, 100e-9, moves=[move]), T[keep], en=en, name="ctrlstep",
          release=-8.86e-6, requests=[], mode0=1)
    write_raw(folder / "ctrlstep_state.raw", "Operating Point", ("ctl_off_start", "notype", [off_start]),
              {"ctl_off_end": [off_end]})
    return move


def test_ctrlstep_one_move(tmp_path):
    write_ctrlstep(tmp_path)
    out = ctrlstep(tmp_path)
    assert set(out) == {"excursion_step1_mv", "settle_step1_us", "excursion_max_mv", "settle_max_us"}
    assert out["excursion_max_mv"] == pytest.approx(40 * FIRST, rel=1e-6)


@pytest.mark.parametrize("start, end, match", [(1, 0, "before the first clock edge"),
                                               (0, 2, "near the run's end")])
def test_ctrlstep_flip_flops_off_the_reference_give_no_figure(tmp_path, start, end, match):
    write_ctrlstep(tmp_path, off_start=start, off_end=end)
    with pytest.raises(BenchError, match=match):
        ctrlstep(tmp_path)


def test_ctrlstep_short_run_gives_no_figure(tmp_path):
    write_ctrlstep(tmp_path, t_end=2.5e-6)
    with pytest.raises(BenchError, match="less than the block's dwell"):
        ctrlstep(tmp_path)


def test_enable_outside_its_pulse_gives_no_figure(tmp_path):
    """Slice 2's enable flips with its chg low throughout (the core's M4 and M5
    would move together, DR18): no figure."""
    en = enables()
    en["chg2"][:] = 0.0
    write(tmp_path, pulse(0.04, 100e-9), en=en)
    with pytest.raises(BenchError, match="en_s2 crosses at .* outside its chg pulse"):
        modestep(tmp_path)
