"""The model's command benches: `python3 -m model.bench iip2|model`.

signoff runs each once for each corner and sample, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER (corner, seed, mismatch) and $SIGNOFF_NETLIST (the cells, the
core extracted), at the gain mode of $SIGNOFF_MODE (the slices on, a row's
`at = {mode = N}`; 3 where it is absent, rfmeas.deck.mode). Every parameter
comes from block simulations of this run (model/blocks.py), so the model and
the transistor benches see the same draw of the same netlist in the same mode
(DR7). When a simulation or its operating-point check fails,
nothing is printed but the reason and the exit code is 1.

iip2, one mismatch draw:
    iip2_dbm (the worse of the grounded-centre and floating sources, DR11),
    iip2_grounded_dbm, iip2_floating_dbm, im2_slope_*; each half's parameters
    and the halves' errors: match_p/n = gm1 (1 - N_PF) Rs, cancel_p/n =
    gm5 / (gm1 N_G), err_<gm1|n_pf|n_g|gm5|g_out>_pct (p against n), and
    ng_mismatch_pct = |err_n_g_pct| (row ng_match).
model, one corner:
    iip3_model_dbm, iip3_tran_dbm (the twotone deck's -35 dBm run alone on the
    same netlist: the twotone bench's iip3_dbm, whose slope that bench checks)
    and iip3_error_db = |model - transistor| (DR12); nf_model_db (the .noise
    contributions over the model's gain) beside nf_bench_db (ngspice's own),
    nfm_<group>: each device group's share of F - 1 through the model.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from rfmeas import deck, noise, post
from rfmeas.post import BenchError
from rfmeas.raw import RawFileError, find_plot, read_raw

from . import blocks, figures, halves

ROOT = Path(__file__).resolve().parent.parent
# the harmonic grids: IIP2 at 200/250 MHz on 50 MHz (128 points a period, to
# 3.2 GHz: every product to fifth order, 1.25 GHz, below n/2, and twice the
# samples of the intercept fit's unknowns), IIP3 at 450/455 MHz on 5 MHz (1024
# points, to 2.56 GHz: fifth order reaches 2.275 GHz)
GRID_IIP2 = 50e6 * np.arange(1, 65)
GRID_MODEL = 5e6 * np.arange(1, 513)
N_IIP2, N_IIP3 = 128, 1024
SAME_DRAW = 1e-4


def env() -> tuple[Path, Path, Path, int]:
    """$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST of a command bench,
    and its gain mode ($SIGNOFF_MODE, 3 where it is absent)."""
    try:
        paths = (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                 Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set (run it through signoff)") from None
    return (*paths, deck.mode())


def build(folder: Path, header: Path, netlist: Path, grid, pairs: bool = False,
          mode: int = deck.DEFAULT_MODE, block_op=None):
    """Block simulations (block_op: blocks.own_operating_point() of the same
    folder when found already), then the model's network and halves."""
    data = blocks.run(folder, header, netlist, grid, pairs, mode, block_op)
    return data, halves.network_from(data), halves.halves_from(data)


def half_figures(hs: dict) -> dict:
    out = {}
    for name, h in hs.items():
        out[f"match_{name}"] = h.match()
        out[f"cancel_{name}"] = h.cancel()
    for name, e in halves.half_errors(hs).items():
        out[f"err_{name}_pct"] = e
    out["ng_mismatch_pct"] = abs(out["err_n_g_pct"])
    return out


def same_draw(model_op: dict, bench_op: dict) -> None:
    """The model's operating point against a transistor bench's on the same draw."""
    for key, value in bench_op.items():
        if abs(model_op[key] - value) > SAME_DRAW * abs(value):
            raise BenchError(f"the model's block simulations drew another circuit: {key} "
                             f"{model_op[key]:.6g} against the bench's {value:.6g}")


def iip2_draw(folder: Path, header: Path, netlist: Path,
              mode: int = deck.DEFAULT_MODE, block_op=None) -> tuple[dict, dict]:
    """The model's IIP2 of one draw: (figures, the block simulations' op values)."""
    data, net, hs = build(folder, header, netlist, GRID_IIP2, mode=mode, block_op=block_op)
    out = figures.iip2_both(net, hs, n=N_IIP2)
    out.update(half_figures(hs))
    return out, data.op


def _run_deck(name: str, folder: Path, text: str) -> Path:
    run = folder / name
    problems = deck.run(run, text)
    if problems:
        raise BenchError(f"{name}: " + "; ".join(problems))
    return run


def model_corner(folder: Path, header: Path, netlist: Path, mode: int = deck.DEFAULT_MODE) -> dict:
    data, net, hs = build(folder / "blocks", header, netlist, GRID_MODEL, pairs=True, mode=mode)
    out = {}
    m = figures.iip3(net, hs, n=N_IIP3)
    # the transistors' intercept comes from the -35 dBm run alone (twotone_iip3_dbm):
    # the deck's other two levels serve the twotone bench's slope check
    run = _run_deck("twotone", folder, deck.compose(ROOT / "benches" / "twotone.sp", header, netlist,
                                                   {"f": "450e6", "levels": "1", "mode": mode}))
    tran = post.twotone_iip3_dbm(run)
    out["iip3_model_dbm"] = m.iip_dbm
    out["iip3_tran_dbm"] = tran
    out["iip3_error_db"] = figures.abs_error_db(m.iip_dbm, tran)
    out["im3_slope_model"] = min(m.slopes.values(), key=lambda s: abs(s - 3))
    run = _run_deck("noise", folder, deck.compose(ROOT / "benches" / "noise.sp", header, netlist,
                                                 {"mode": mode}))
    p = find_plot(read_raw(run / "noise.raw"), "noise spectral density")
    f = p.scale.real
    contrib = noise.device_totals(noise.contributions(p))
    factor, shares = figures.noise_factor(net, f, contrib)
    out["nf_model_db"] = noise.average_nf_db(factor)
    out["nf_bench_db"] = post.noise_(run)["nf_avg_db"]
    out["gain_model_450_db"] = figures.gain_db(net, 450e6)
    groups = {}
    for device, share in shares.items():
        g = post._group(device)
        groups[g] = groups.get(g, 0.0) + share
    for g, share in sorted(groups.items(), key=lambda kv: -kv[1]):
        if share >= 1e-3:
            out[f"nfm_{g}"] = share
    out.update(half_figures(hs))
    return out


BENCHES = {"iip2": lambda f, h, n, m: iip2_draw(f, h, n, m)[0], "model": model_corner}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m model.bench {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return run(argv[0], BENCHES[argv[0]])


def run(name: str, measure) -> int:
    """A command bench's figures: measure(folder, header, netlist, mode) on
    signoff's environment, printed; when a simulation, its check or the model fails,
    nothing but the reason, and the exit code 1."""
    try:
        figs = measure(*env())
    except (BenchError, RawFileError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"{name}: no figure: {error}")
        return 1
    return post.emit(name, figs)


if __name__ == "__main__":
    sys.exit(main())
