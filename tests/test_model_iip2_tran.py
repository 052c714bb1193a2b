"""The command bench iip2_tran (model/iip2_tran.py): the transistors' figures of
rfmeas.iip2_tran, then the model's on the same draw (DR7, DR10, DR12).

The model's error is the larger over the sources, whichever it is; a model on
another draw, a model that cannot be solved and a missing environment give no
figure and a non-zero exit; the gain mode of $SIGNOFF_MODE reaches both the
transistors and the model, 3 where it is absent; rfmeas, which the model
imports, never imports it.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, blocks
from model import iip2_tran
from rfmeas.post import BenchError

ROOT = Path(__file__).resolve().parent.parent
TRAN = {"iip2_dbm": 40.0, "iip2_grounded_dbm": 41.0, "iip2_floating_dbm": 40.0,
        "im2_slope_grounded": 2.0, "im2_dbc_grounded": -81.0,
        "im2_slope_floating": 2.0, "im2_dbc_floating": -80.0}
OP = {"i_m2p": 1.6e-3}
# the block decks' operating point of the draw, as blocks.own_operating_point gives it
BLOCK_OP = (".nodeset v(xdut.vb5)=0.5 v(hfo)=0.4\n", {"xdut.vb5": 0.5, "hfo": 0.4})


@pytest.fixture(autouse=True)
def _block_op(monkeypatch):
    """No ngspice: the block decks' operating point stands in."""
    monkeypatch.setattr(blocks, "own_operating_point", lambda folder, header, netlist, mode: BLOCK_OP)


def _model(monkeypatch, figs, op):
    monkeypatch.setattr(bench, "iip2_draw", lambda folder, header, netlist, mode, block_op=None: (figs, op))


@pytest.mark.parametrize("model", [{"grounded": 44.0, "floating": 38.0}, {"grounded": 38.0, "floating": 44.0}])
def test_model_error_is_the_larger_over_the_sources(monkeypatch, tmp_path, model):
    """iip2_error_db is the larger |model - transistor| of the two sources, whichever it is;
    the model's worse source is its iip2_model_dbm."""
    figs = {"iip2_dbm": min(model.values()), **{f"iip2_{k}_dbm": v for k, v in model.items()}}
    _model(monkeypatch, figs, OP)
    out = iip2_tran.model_figures(tmp_path, tmp_path / "h", tmp_path / "n", 3, TRAN, OP)
    assert out["iip2_error_db"] == max(abs(model[k] - TRAN[f"iip2_{k}_dbm"]) for k in ("grounded", "floating"))
    assert out["iip2_model_dbm"] == 38.0


def test_model_on_another_draw_fails(monkeypatch, tmp_path):
    figs = {"iip2_dbm": 40.0, "iip2_grounded_dbm": 40.0, "iip2_floating_dbm": 40.0}
    _model(monkeypatch, figs, {"i_m2p": 1.61e-3})
    with pytest.raises(BenchError, match="another circuit"):
        iip2_tran.model_figures(tmp_path, tmp_path / "h", tmp_path / "n", 3, TRAN, OP)


def test_figures_in_the_bench_order(monkeypatch, tmp_path):
    monkeypatch.setattr(iip2_tran.tran, "measure", lambda folder, header, netlist, mode, nodesets=None: (dict(TRAN), OP))
    _model(monkeypatch, {"iip2_dbm": 39.0, "iip2_grounded_dbm": 39.0, "iip2_floating_dbm": 41.0}, OP)
    out = iip2_tran.measure(tmp_path, tmp_path / "h", tmp_path / "n", 3)
    assert list(out) == list(TRAN) + ["iip2_model_dbm", "iip2_model_grounded_dbm",
                                      "iip2_model_floating_dbm", "iip2_error_db"]


def test_singular_model_gives_no_figure(monkeypatch, tmp_path, capsys):
    """A model whose harmonic balance cannot be solved (numpy's LinAlgError) prints
    no figure, only the reason, and exits non-zero."""
    def singular(folder, header, netlist, mode, block_op=None):
        raise np.linalg.LinAlgError("Singular matrix")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(iip2_tran.tran, "measure", lambda folder, header, netlist, mode, nodesets=None: (dict(TRAN), OP))
    monkeypatch.setattr(bench, "iip2_draw", singular)
    assert iip2_tran.main() == 1
    printed = capsys.readouterr().out
    assert printed.strip() == "iip2_tran: no figure: Singular matrix"


@pytest.mark.parametrize("given, mode", [(None, 3), ("3", 3), ("2", 2), ("2.0", 2), ("1", 1)])
def test_mode_reaches_transistors_and_model(monkeypatch, tmp_path, capsys, given, mode):
    """$SIGNOFF_MODE (a row's `at = {mode = N}`; signoff may print it as 2.0) is
    the mode of both the transistor run and the model's block simulations; 3
    where it is absent."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    if given is None:
        monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MODE", given)
    seen = []
    monkeypatch.setattr(blocks, "own_operating_point",
                        lambda folder, header, netlist, mode: seen.append(("op", mode)) or BLOCK_OP)
    monkeypatch.setattr(iip2_tran.tran, "measure",
                        lambda folder, header, netlist, mode, nodesets=None:
                        seen.append(("tran", mode, nodesets)) or (dict(TRAN), OP))
    monkeypatch.setattr(bench, "iip2_draw", lambda folder, header, netlist, mode, block_op=None:
                        seen.append(("model", mode, block_op))
                        or ({"iip2_dbm": 40.0, "iip2_grounded_dbm": 41.0, "iip2_floating_dbm": 40.0}, OP))
    assert iip2_tran.main() == 0
    # the block decks' operating point first; the transistor deck starts from its
    # nodesets of the lna netlist's nets (the holds' left out); the model takes it whole
    assert seen == [("op", mode), ("tran", mode, ".nodeset v(xdut.vb5)=0.5\n"), ("model", mode, BLOCK_OP)]


@pytest.mark.parametrize("given", ["0", "4", "2.5", "high"])
def test_mode_outside_the_slices_gives_no_figure(monkeypatch, tmp_path, capsys, given):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MODE", given)
    assert iip2_tran.main() == 1
    assert capsys.readouterr().out.startswith("iip2_tran: no figure: SIGNOFF_MODE=")


def test_no_figure_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert iip2_tran.main() == 1
    assert capsys.readouterr().out.startswith("iip2_tran: no figure: 'SIGNOFF_DIR' is not set")


def test_rfmeas_does_not_import_the_model():
    code = ("import sys, rfmeas.post, rfmeas.iip2_tran, rfmeas.deck, rfmeas.opcheck, rfmeas.noise; "
            "print(sorted(m for m in sys.modules if m == 'model' or m.startswith('model.')))")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "[]"
