"""The transistors and the model on one mismatch draw: `python3 -m model.iip2_tran`.

The signoff command bench `iip2_tran` (its `cell` lists the top level's three
cells: bias, lna_core, cmfb), run once for each corner and sample in
$SIGNOFF_DIR with $SIGNOFF_HEADER (corner, seed, mismatch libraries) and
$SIGNOFF_NETLIST (the cells, the core extracted), at the gain mode of
$SIGNOFF_MODE (3 where it is absent). First the transistor
two-tone of rfmeas.iip2_tran with both sources (DR11), then the model's IIP2
(model.bench.iip2_draw, its block simulations in $SIGNOFF_DIR/model on the same
netlist). The block simulations' operating point must be the transistor runs',
which shows the draw is the same (DR7). When a simulation, its operating-point
check or the model's solution fails, nothing is printed but the reason and the
exit code is 1.

Figures: the transistors' (rfmeas.iip2_tran)
    iip2_dbm, iip2_grounded_dbm, iip2_floating_dbm, im2_slope_grounded,
    im2_dbc_grounded, im2_slope_floating, im2_dbc_floating;
then the model's on the same draw
    iip2_model_dbm (the worse source), iip2_model_grounded_dbm,
    iip2_model_floating_dbm, and iip2_error_db = the larger over the two
    sources of |model - transistor| (DR10, DR12).
"""

from __future__ import annotations

import sys
from pathlib import Path

from rfmeas import iip2_tran as tran

from . import bench, blocks, figures

NAME = "iip2_tran"


def model_figures(folder: Path, header: Path, netlist: Path, mode: int, tran_figures: dict,
                  tran_op: dict, block_op=None) -> dict:
    """The model on the same draw in the same mode, and its error against the
    transistors' figures (block_op: blocks.own_operating_point() in folder/model)."""
    model, model_op = bench.iip2_draw(folder / "model", header, netlist, mode, block_op)
    bench.same_draw(model_op, tran_op)
    out = {"iip2_model_dbm": model["iip2_dbm"]}
    errors = []
    for name in tran.SOURCES:
        out[f"iip2_model_{name}_dbm"] = model[f"iip2_{name}_dbm"]
        errors.append(figures.abs_error_db(model[f"iip2_{name}_dbm"], tran_figures[f"iip2_{name}_dbm"]))
    out["iip2_error_db"] = max(errors)
    return out


def measure(folder: Path, header: Path, netlist: Path, mode: int) -> dict:
    """The transistor figures of one draw at gain mode `mode`, then the model's
    on it. The block decks' operating point of the draw comes first: its
    nodesets of the lna netlist's nets start the transistor deck's ten
    analyses, and the block simulations take it as theirs."""
    block_op = blocks.own_operating_point(folder / "model", header, netlist, mode)
    out, tran_op = tran.measure(folder, header, netlist, mode, blocks.lna_nodesets(block_op[0]))
    out.update(model_figures(folder, header, netlist, mode, out, tran_op, block_op))
    return out


def main() -> int:
    return bench.run(NAME, measure)


if __name__ == "__main__":
    sys.exit(main())
