"""Generates doc/crossings.md from a `make crossings` run: do not edit that file by hand.

    python3 doc/crossings.py build/crossings doc/crossings.md

It records, and judges nothing: each crossing of signoff/crossings.toml gets
the figures that the ac, cmloop and startup benches printed (each run's
post.log under OUT/spec/BENCH/CORNER/; spec/values.csv holds only the rows and
is left empty when one run gives no value), or the operating-point check's
refusal lines. A figure is marked where it misses its row (the limits of
signoff/dilnac.toml and the file it includes) or the architecture's margin.
A figure that is missing with no refusal to explain it, or a run folder that
is missing, stops the script with an error and writes nothing.
"""

from __future__ import annotations

import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from record import Missing, git_state, read_log

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ROOT / "signoff" / "crossings.toml"
COMMAND = "make crossings"

# (bench, figure, column heading, format)
FIGURES = [
    ("ac", "gain_min_db", "gain min dB", "{:.2f}"),
    ("ac", "s11_max_db", "S11 max dB", "{:.2f}"),
    ("ac", "gain_droop_db", "droop dB", "{:.2f}"),
    ("ac", "zin_dm_ohm", "Zin dm ohm", "{:.1f}"),
    ("ac", "i6_p_ma", "I6 p mA", "{:.2f}"),
    ("ac", "i6_n_ma", "I6 n mA", "{:.2f}"),
    ("ac", "i6_i4_p", "I6/I4 p", "{:.3f}"),
    ("cmloop", "phase_margin_deg", "CM PM deg", "{:.1f}"),
    ("startup", "settle_us", "settle us", "{:.2f}"),
    ("startup", "power_mw", "power mW", "{:.1f}"),
]
BENCHES = ["ac", "cmloop", "startup"]

# The architecture's targets with margin ("Targets with margin"), beside the rows.
MARGINS = {
    "ac.gain_min_db": ("min", 14.0),
    "ac.s11_max_db": ("max", -10.0),
    "cmloop.phase_margin_deg": ("min", 60.0),
    "startup.settle_us": ("max", 3.0),
}


def load_toml(path: Path) -> dict:
    with open(path, "rb") as f:
        return tomllib.load(f)


def row_limits() -> dict:
    """figure -> (row name, min, max, corners or None), from dilnac.toml and its include."""
    limits = {}
    path = ROOT / load_toml(CROSSINGS)["include"]
    while path:
        conf = load_toml(path)
        for spec in conf.get("spec", []):
            if spec.get("stretch"):
                continue
            limits[spec["figure"]] = (spec["name"], spec.get("min"), spec.get("max"), spec.get("corners"))
        path = ROOT / conf["include"] if "include" in conf else None
    return limits


def read_post(log: Path) -> tuple[dict, list]:
    """The figures and the operating-point check's refusals of one run's post.log."""
    figures, reasons = read_log(log)
    return figures, [r[len("opcheck: FAIL"):].strip() for r in reasons if r.startswith("opcheck: FAIL")]


def judge(key: str, value: float, limits: dict) -> list:
    """Marks for a figure: 'ROW' where it misses its row, 'margin' where only the margin."""
    marks = []
    if key in limits:
        _, lo, hi, _ = limits[key]
        if (lo is not None and value < lo) or (hi is not None and value > hi):
            marks.append("ROW")
    if not marks and key in MARGINS:
        kind, bound = MARGINS[key]
        if (kind == "min" and value < bound) or (kind == "max" and value > bound):
            marks.append("margin")
    return marks


def main(argv: list) -> int:
    if len(argv) != 2:
        print("usage: python3 doc/crossings.py OUT DOC.md", file=sys.stderr)
        return 2
    out, doc = Path(argv[0]), Path(argv[1])
    corners = load_toml(CROSSINGS)["corner"]
    limits = row_limits()
    names = [c["name"] for c in corners]
    logs = [out / "spec" / b / n / "post.log" for b in BENCHES for n in names]
    when = max(log.stat().st_mtime for log in logs if log.is_file()) if any(l.is_file() for l in logs) else None
    if when is None:
        raise Missing(f"no run under {out}/spec")

    table, refused, misses = [], [], []
    for c in corners:
        name = c["name"]
        cells, notes = {}, []
        for bench in BENCHES:
            figures, refusals = read_post(out / "spec" / bench / name / "post.log")
            wanted = [f for b, f, _, _ in FIGURES if b == bench]
            if refusals:
                if any(f in figures for f in wanted):
                    raise Missing(f"{bench} at {name} printed figures beside an opcheck refusal")
                refused.append((name, bench, refusals))
                for f in wanted:
                    cells[f"{bench}.{f}"] = "refused"
                continue
            for f in wanted:
                if f not in figures:
                    raise Missing(f"{bench}.{f} at {name}: not printed, and no opcheck refusal")
                key = f"{bench}.{f}"
                fmt = next(fm for b, ff, _, fm in FIGURES if b == bench and ff == f)
                marks = judge(key, figures[f], limits)
                text = fmt.format(figures[f])
                if marks:
                    text = f"**{text} {marks[0]}**"
                    what = limits[key][0] + " row" if marks[0] == "ROW" else "margin"
                    notes.append(f"{f} {fmt.format(figures[f])} ({what})")
                cells[key] = text
        if any(v == "refused" for v in cells.values()):
            notes.append("opcheck refused")
        if notes:
            misses.append((name, notes))
        where = f"{c['process']}, {c['vdd']:.2f} V, {c['temp']:g} C, res/cap/hbt {c.get('res', 'typ')}"
        table.append((name, where, cells))

    stamp = datetime.fromtimestamp(when, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "# Corner crossings",
        "",
        "<!-- Generated by doc/crossings.py from a `make crossings` run; do not edit. -->",
        "",
        "The specification's supply (1.08-1.32 V) and temperature (-20 to 85 C) ranges",
        "crossed with the MOS, rppd and MIM corners beyond the five locked corners",
        "(`signoff/crossings.toml`), each block's shortest bench run once, outside CI.",
        "A record, not a sign-off: the locked corners stay those of",
        "`signoff/dilnac.limits.toml`.",
        "",
        f"Every figure below was printed by `{COMMAND}`, that is",
        "`signoff sim signoff/crossings.toml ac cmloop startup --corner <the 14 crossings> -j 3 --out build/crossings`",
        f"(ac: cg_pair, ng_mirror, cs_pair; cmloop: cmfb; startup: bias), run {stamp}",
        f"on the extracted core (make pex), the bias and CM amplifier on the schematic; tree when written: {git_state()}.",
        "",
        "Marks: **ROW** misses a row of `signoff/dilnac.toml` (gain >= 12 dB, S11 <= -8 dB,",
        "CM phase margin >= 45 deg, settling <= 5 us, power <= 40 mW; Zin dm 45-55 ohm, I6",
        "0.8-1.4 mA and I6/I4 <= 0.3 are design rows, held at every crossing here);",
        "**margin** meets the",
        "row but misses the architecture's target (gain >= 14 dB, S11 <= -10 dB, phase",
        "margin >= 60 deg, settling <= 3 us). \"refused\": the bench's operating-point",
        "check failed and it printed no figure (lines below the table).",
        "",
        "| crossing | process, supply, temperature, rppd/MIM | " + " | ".join(h for _, _, h, _ in FIGURES) + " |",
        "|---|---|" + "---|" * len(FIGURES),
    ]
    for name, where, cells in table:
        lines.append(f"| {name} | {where} | " + " | ".join(cells[f"{b}.{f}"] for b, f, _, _ in FIGURES) + " |")
    lines += ["", "## Crossings that miss a row or a margin", ""]
    if misses:
        for name, notes in misses:
            lines.append(f"- {name}: " + "; ".join(notes))
    else:
        lines.append("None.")
    lines += ["", "## Operating-point refusals", ""]
    if refused:
        for name, bench, refusals in refused:
            lines.append(f"- {name}, {bench}:")
            lines += [f"  - {r}" for r in refusals]
    else:
        lines.append("None.")
    doc.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Missing as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        sys.exit(1)
