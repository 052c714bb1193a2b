"""Transistor IIP2 of one mismatch draw: `measure(folder, header, netlist)`.

The measurement of the signoff command bench `iip2_tran` (model/iip2_tran.py
runs it, then the behavioural model on the same draw). In folder it writes
benches/iip2_tran.sp twice, once with the grounded-centre source and once with
the floating one (DR11), each after the corner's header (corner, seed, mismatch
libraries) and the cells' netlist, and runs ngspice on each. Both decks hold
the same devices in the same order, so the kit draws the same mismatch in both;
their operating points must agree, which shows it. Each run passes its
operating-point check (benches/opcheck.toml, DR4) or BenchError is raised.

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
F1, F2 = 200e6, 250e6
# per-tone available power, dBm: at -30 dBm the fourth-order terms bent the slope
# of draws whose second-order terms nearly cancel (doc/notes/iip2-bench.md)
PINS = (-50.0, -40.0)
WINDOW = (40e-9, 60e-9)                  # one 20 ns period of the spacing, 1 to 2 choke time constants in
SOURCES = {"grounded": 0, "floating": 1}
# The C5-Rb coupling (about 0.3 us) and the chokes (about 40 ns) still settle in
# the window: a quadratic drift in the fit keeps them out of the tones' estimates.
# Each level is run twice, the second time with the input inverted, and the
# product comes from the pair's even part (twotone.two_tone_iip2, inverted=):
# what is odd in the drive, the linear start-up among it, leaves the figure.
DRIFT = 2
SAME_DRAW = 1e-4                         # relative agreement of the two runs' operating points


def compose(source_flag: int, header: Path, netlist: Path) -> str:
    """The bench deck for one source (rfmeas.deck.compose)."""
    return deck.compose(DECK, header, netlist, {"floating": source_flag})


def run_source(name: str, flag: int, folder: Path, header: Path, netlist: Path) -> dict:
    run = folder / name
    problems = deck.run(run, compose(flag, header, netlist))
    if problems:
        raise BenchError("; ".join(f"{name} source: {p}" for p in problems))
    op = find_plot(read_raw(run / "op.raw"), "")
    runs = {"p": [], "n": []}
    for pin in PINS:
        for sign in runs:
            p = find_plot(read_raw(run / f"tone_m{int(-pin)}{sign}.raw"), "Transient")
            runs[sign].append((p.scale.real, (p.get("v(outp)") - p.get("v(outn)")).real))
    r = twotone.two_tone_iip2(PINS, runs["p"], F1, F2, *WINDOW, drift=DRIFT, inverted=runs["n"])
    k = list(r.pins_dbm).index(max(PINS))
    return {"iip2": r.iip_dbm, "slope": r.slopes["f1+f2"], "dbc": float(r.spur_dbc["f1+f2"][k]),
            "op": {v: complex(op.get(v)[0]).real for v in ("i_m2p", "i_m2n", "i_m4p", "i_m4n", "i_m5p", "i_m5n")}}


def measure(folder: Path, header: Path, netlist: Path) -> tuple[dict, dict]:
    """The transistor figures of one draw, and the grounded run's operating point
    (the values that show the draw: i_m2p, i_m2n, i_m4p, i_m4n, i_m5p, i_m5n)."""
    res = {name: run_source(name, flag, folder, header, netlist) for name, flag in SOURCES.items()}
    g, f = res["grounded"]["op"], res["floating"]["op"]
    for key in g:
        if abs(g[key] - f[key]) > SAME_DRAW * abs(g[key]):
            raise BenchError(f"the two sources' runs drew different circuits: {key} "
                             f"{g[key]:.6g} against {f[key]:.6g}")
    out = {"iip2_dbm": min(r["iip2"] for r in res.values())}
    for name, r in res.items():
        out[f"iip2_{name}_dbm"] = r["iip2"]
    for name, r in res.items():
        out[f"im2_slope_{name}"] = r["slope"]
        out[f"im2_dbc_{name}"] = r["dbc"]
    return out, g
