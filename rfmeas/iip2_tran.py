"""Transistor IIP2 of one mismatch draw: `measure(folder, header, netlist)`.

The measurement of the signoff command bench `iip2_tran` (model/iip2_tran.py
runs it, then the behavioural model on the same draw). In folder/tran it writes
benches/iip2_tran.sp after the corner's header (corner, seed, mismatch
libraries) and the cells' netlist, at the run's gain mode (its `.param mode`,
rfmeas.deck.mode), and runs ngspice once: the grounded-centre
source's four transients and then the floating one's (DR11), the source chosen
by the run's parameter, so that both see the one draw of that run. The run
passes its operating-point check (benches/opcheck.toml, DR4), and the floating
source's operating point (opf.raw) must equal the grounded one's, or
BenchError is raised.

Figures, tones at 200 and 250 MHz, product f1 + f2 = 450 MHz, per-tone power
available from the 100 ohm source, intercept at -40 dBm:
    iip2_grounded_dbm, iip2_floating_dbm, iip2_dbm (the worse of the two),
    im2_slope_grounded, im2_slope_floating (from -50 to -40 dBm: outside
    2 +- 0.2 fails the run, DR8), im2_dbc_grounded, im2_dbc_floating (at -40 dBm).
"""

from __future__ import annotations

from pathlib import Path

from . import deck, twotone
from .post import BenchError
from .raw import find_plot, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "iip2_tran.sp"
SEEDS = (ROOT / "benches" / "nodeset.inc").resolve()   # the benches' starting values, as compose writes their line
F1, F2 = 200e6, 250e6
# per-tone available power, dBm: at -30 dBm the fourth-order terms bent the slope
# of draws whose second-order terms nearly cancel (doc/notes/iip2-bench.md)
PINS = (-50.0, -40.0)
WINDOW = (5e-9, 25e-9)                   # one 20 ns period of the spacing, from 5 ns (the inverted pairs take the start-up out)
SOURCES = {"grounded": 0, "floating": 1}
# The C5-Rb coupling (about 0.3 us) and the chokes (about 40 ns) still settle in
# the window: a quadratic drift in the fit keeps them out of the tones' estimates.
# Each level is run twice, the second time with the input inverted, and the
# product comes from the pair's even part (twotone.two_tone_iip2, inverted=):
# what is odd in the drive, the linear start-up among it, leaves the figure.
DRIFT = 2
SAME_DRAW = 1e-4                         # relative agreement of the two sources' operating points
# the operating point's values that show the draw, for the model's block simulations
DRAW_KEYS = ("i_m2p", "i_m2n", "i_m4p", "i_m4n", "i_m5p", "i_m5n")


def compose(header: Path, netlist: Path, mode: int = deck.DEFAULT_MODE, nodesets: str | None = None) -> str:
    """The bench deck (rfmeas.deck.compose) at gain mode `mode` (slices on).
    nodesets: .nodeset lines at this draw's own operating point, in place of
    the benches' starting values (benches/nodeset.inc): every one of the
    deck's ten analyses solves its operating point afresh after its `reset`,
    and from the starting values Newton failed at tt and ff and took source
    stepping, about a second an analysis (doc/notes/bench-cpu.md)."""
    text = deck.compose(DECK, header, netlist, {"mode": mode})
    if nodesets is None:
        return text
    seeds = f".include {SEEDS}\n"
    if seeds not in text:
        raise ValueError(f"{DECK} has no line for its nodesets")
    return text.replace(seeds, nodesets)


def krun(source: str, pin: float, inverted: bool) -> int:
    """The deck's run number (its file tone_<krun>.raw) for a source, level and sign."""
    return 1 + 4 * SOURCES[source] + 2 * PINS.index(pin) + int(inverted)


def _op(path: Path) -> dict:
    p = find_plot(read_raw(path), "")
    return {v: complex(p.get(v)[0]).real for v in p.names}


def same_draw(grounded: dict, floating: dict) -> None:
    """The floating source's operating point against the grounded one's: at DC
    the two circuits are one, so a difference is another draw."""
    for key, value in floating.items():
        if abs(grounded[key] - value) > SAME_DRAW * abs(grounded[key]):
            raise BenchError(f"the two sources' runs drew different circuits: {key} "
                             f"{grounded[key]:.6g} against {value:.6g}")


def source_figures(run: Path, source: str) -> dict:
    """IIP2, its slope and the product in dBc at -40 dBm of one source's four runs."""
    runs = {False: [], True: []}
    for pin in PINS:
        for inverted in runs:
            p = find_plot(read_raw(run / f"tone_{krun(source, pin, inverted)}.raw"), "Transient")
            runs[inverted].append((p.scale.real, (p.get("v(outp)") - p.get("v(outn)")).real))
    r = twotone.two_tone_iip2(PINS, runs[False], F1, F2, *WINDOW, drift=DRIFT, inverted=runs[True])
    k = list(r.pins_dbm).index(max(PINS))
    return {"iip2": r.iip_dbm, "slope": r.slopes["f1+f2"], "dbc": float(r.spur_dbc["f1+f2"][k])}


def figures(res: dict) -> dict:
    """The bench's figures, in its order, from each source's source_figures."""
    out = {"iip2_dbm": min(r["iip2"] for r in res.values())}
    for name, r in res.items():
        out[f"iip2_{name}_dbm"] = r["iip2"]
    for name, r in res.items():
        out[f"im2_slope_{name}"] = r["slope"]
        out[f"im2_dbc_{name}"] = r["dbc"]
    return out


def measure(folder: Path, header: Path, netlist: Path,
            mode: int = deck.DEFAULT_MODE, nodesets: str | None = None) -> tuple[dict, dict]:
    """The transistor figures of one draw at gain mode `mode`, and the run's
    operating point (the values that show the draw, DRAW_KEYS); nodesets as
    for compose."""
    run = folder / "tran"
    problems = deck.run(run, compose(header, netlist, mode, nodesets))
    if problems:
        raise BenchError("; ".join(problems))
    op = _op(run / "op.raw")
    same_draw(op, _op(run / "opf.raw"))
    res = {name: source_figures(run, name) for name in SOURCES}
    return figures(res), {key: op[key] for key in DRAW_KEYS}
