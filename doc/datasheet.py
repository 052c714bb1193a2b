"""Generates doc/datasheet.md and its plots (doc/datasheet_*.png): do not edit those files by hand.

    python3 doc/datasheet.py [RUN] [--curves DIR] [--no-sim] [-j N]

RUN is a finished `signoff run signoff/dilnac.toml` folder (default
build/signoff/dilnac). From it the datasheet takes the verdict (report.json),
each row's figure at each corner and mismatch draw (spec/values.csv), and, for
a row that has no values there because some draw gave no figure, the figures
that each draw's run printed (spec/BENCH/POINT/post.log or command.log) with
the reasons of those that gave none. Each row's status is signoff's, read from
report.json; the pending reasons come from signoff/pending. The script judges
nothing: it reports what signoff judged.

The curves come from simulations that it starts itself (unless --no-sim):
`signoff sim signoff/dilnac.toml ac noise zin startup` at the five locked
corners into DIR (default build/datasheet), whose raw files it reads with
rfmeas.raw. The IIP2 plot reads the run's per-draw values, as the table does.
"""

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
import numpy as np  # noqa: E402

from record import Missing, git_state, read_log  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import noise as rfnoise  # noqa: E402
from rfmeas.raw import RawFileError, find_plot, read_raw  # noqa: E402

CONFIG = "signoff/dilnac.toml"
OUT_MD = ROOT / "doc" / "datasheet.md"
PNG = {name: ROOT / "doc" / f"datasheet_{name}.png"
       for name in ("gain_s11", "nf", "zin", "startup", "iip2", "modes")}
CURVE_BENCHES = ["ac", "noise", "zin", "startup", "modes"]
# the gain modes' noise curves: the noise bench at tt in mid and low (mode = the
# slices on), into a folder of their own (a signoff sim empties its --out)
MODES = (("high", 3), ("mid", 2), ("low", 1))
MODE_COLOURS = {"high": "black", "mid": "tab:green", "low": "tab:purple"}
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100        # 800 x 500 px

# Where a row's figure comes from, by bench: the transistor benches run the
# drawn core's merged extraction with the bias block and the CM amplifier on
# their schematics; iip2 and model are the behavioural model's benches.
TRANSISTOR_BENCHES = {"ac", "noise", "twotone", "zin", "cmloop", "startup", "iip2_tran"}
MODEL_BENCHES = {"iip2", "model"}
# Rows whose figure is the model's error against the transistors.
MODEL_ERROR_ROWS = {"model_iip2", "model_iip3"}
# The rows that stand in for the model's IIP2 rows until the model has figures
# (signoff/pending, doc/notes/iip2-mismatch.md).
STAND_IN = {"iip2": "iip2_transistors", "iip2_stretch": "iip2_transistors"}

FORMAT = {"dB": "{:.2f}", "dBm": "{:+.1f}", "us": "{:.2f}", "mW": "{:.1f}", "ohm": "{:.2f}", "deg": "{:.1f}"}
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}


# --- configuration -------------------------------------------------------

def load_config(path: Path) -> tuple[list, list, list, dict]:
    """(rows, corners, own row names, benches) of a configuration and the files it includes,
    the included (locked) file's rows first."""
    files, rows, corners, benches, own = [], [], [], {}, set()
    while path:
        files.append(path)
        conf = tomllib.loads(path.read_text())
        path = ROOT / conf["include"] if "include" in conf else None
    for k, file in enumerate(reversed(files)):
        conf = tomllib.loads(file.read_text())
        rows += conf.get("spec", [])
        corners += conf.get("corner", [])
        benches |= {b["name"]: b for b in conf.get("bench", [])}
        if k == len(files) - 1:
            own |= {r["name"] for r in conf.get("spec", [])}
    return rows, corners, own, benches


def read_pending() -> dict:
    """{key: reason} of signoff/pending, as signoff reads it (first word, rest)."""
    out = {}
    path = ROOT / "signoff" / "pending"
    for line in path.read_text().splitlines() if path.is_file() else []:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            out[key] = reason.strip(" \t|#")
    return out


def unmet_locked(rows: list, own: set, pending_rows: dict) -> list:
    """A paragraph naming each of the specification's binding rows that stands on
    signoff/pending, with the pending list's reason (empty when there is none)."""
    lines = [f"- The specification's row {r['name']} is not met: {pending_rows[r['name']][1]} "
             f"(`signoff/pending`, {pending_rows[r['name']][0]})."
             for r in rows
             if r["name"] in pending_rows and r["name"] not in own and not r.get("stretch")]
    return ["Not met (the specification's binding rows on `signoff/pending`):", "", *lines, ""] if lines else []


def pending_row(key: str, name: str, rows: list) -> str | None:
    """The row that a pending key names (NAME:spec:ROW, or a row's own name), or None."""
    parts = key.split(":")
    if len(parts) == 3 and parts[0] == name and parts[1] == "spec":
        return parts[2]
    if len(parts) == 1 and key in [r["name"] for r in rows]:
        return key
    return None


# --- the signoff run -----------------------------------------------------

def verdict_line(report: dict) -> str:
    """signoff's last line, rebuilt from report.json's verdict and each check's status."""
    checks = report["checks"]
    named = {state: [n for n, c in checks.items() if c["status"] in states]
             for state, states in (("passed", ("pass",)), ("failed", ("fail", "error")),
                                   ("open", ("open",)), ("not applicable", ("n/a",)))}
    parts = [f"{len(named['passed'])} passed"] + [f"{w}: {', '.join(named[w])}" for w in ("failed", "open", "not applicable") if named[w]]
    if report.get("not_run"):
        parts.append("not run: " + ", ".join(report["not_run"]))
    v = report["verdict"]
    return f"SIGNOFF {v} {report['name']}{'' if v == 'PASS' else ' (not signed off)'}: {'; '.join(parts)}"


def row_statuses(report: dict) -> tuple[dict, list]:
    """{row: (status word, text, pending reason or None)} from the spec check's items and
    its stretch notes; and the check's items that are no row (its run, corners)."""
    spec = report["checks"].get("spec", {"items": [], "notes": []})
    out = {}
    for item in spec["items"]:
        name = item["name"]
        if name.endswith("/schematic"):
            continue
        out[name] = (item["status"], item.get("text", ""), item.get("pending"))
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\S+), ([^:]+): (.*)", note)
        if m:
            out[m.group(1)] = (m.group(2), m.group(3), None)
    return out, [i for i in spec["items"] if i["name"] in ("run", "corners")]


def read_values(run: Path) -> dict:
    """{row: [(corner, sample or None, value)]} of the run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise Missing(f"{path} is missing: not a finished signoff run")
    out = {}
    with open(path, newline="") as stream:
        for rec in csv.DictReader(stream):
            words = rec["where"].split()
            sample = int(words[words.index("sample") + 1]) if "sample" in words else None
            out.setdefault(rec["row"], []).append((words[0], sample, float(rec["value"])))
    return out


def draws_from_logs(run: Path, row: dict, bench: dict, corner: str) -> tuple[list, list]:
    """For a row with no values in values.csv: ([(sample, value)], [(sample, reason)]) of
    its runs at one corner, from each run's own log."""
    folder = run / "spec" / row["figure"].split(".")[0]
    quantity = row["figure"].split(".", 1)[1]
    log_name = "command.log" if "command" in bench else "post.log"
    if row.get("samples"):
        found = sorted(folder.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
        runs = [(int(p.name.rsplit("_", 1)[1]), p) for p in found][: row["samples"]]
    else:
        runs = [(None, folder / corner)] if (folder / corner).is_dir() else []
    values, refused = [], []
    for sample, path in runs:
        try:
            figures, reasons = read_log(path / log_name)
        except Missing:
            refused.append((sample, f"no {log_name}: the run did not finish"))
            continue
        if quantity in figures:
            values.append((sample, figures[quantity]))
        else:
            refused.append((sample, "; ".join(reasons) or f"the bench printed no {quantity}"))
    return values, refused


def margin(row: dict, value: float) -> float:
    """signoff's margin of a value against the row's limits: the least is the worst."""
    terms = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    return min(terms, default=0.0)


def fmt(row: dict, value: float) -> str:
    return FORMAT.get(row.get("unit", ""), "{:.4g}").format(value)


def limit_text(row: dict) -> str:
    parts = ([f"≥ {row['min']:g}"] if "min" in row else []) + ([f"≤ {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def source_of(row: dict) -> str:
    bench = row["figure"].split(".")[0]
    if row["name"] in MODEL_ERROR_ROWS:
        return "model vs. extracted core"
    if bench in MODEL_BENCHES:
        return "model"
    if bench in TRANSISTOR_BENCHES:
        return "extracted core"
    return bench


class RowFigures:
    """One row's figures in the run: per corner the worst value, how many draws gave one,
    and the draws that gave none."""

    def __init__(self, run: Path, row: dict, values: dict, benches: dict, corners: list):
        self.row, self.corners = row, row.get("corners") or corners
        self.per_corner, self.from_logs = {}, row["name"] not in values
        bench = benches.get(row["figure"].split(".")[0])
        for corner in self.corners:
            if not self.from_logs:
                got = [(s, v) for c, s, v in values[row["name"]] if c == corner]
                refused = []
            elif bench is not None:
                got, refused = draws_from_logs(run, row, bench, corner)
            else:
                got, refused = [], []
            self.per_corner[corner] = (got, refused)

    def draws(self, corner):
        return self.per_corner.get(corner, ([], []))

    def worst(self):
        """(value, corner, sample) of the worst figure over every corner, or None."""
        found = [(v, c, s) for c, (got, _) in self.per_corner.items() for s, v in got]
        return min(found, key=lambda x: margin(self.row, x[0])) if found else None

    def cell(self, corner: str) -> str:
        if corner not in self.corners:
            return "—"
        got, refused = self.draws(corner)
        n = self.row.get("samples", 0)
        if not got:
            return "no figure"
        value = fmt(self.row, min((v for _, v in got), key=lambda v: margin(self.row, v)))
        if refused:
            return f"{value} ({len(got)} of {len(got) + len(refused)} draws; {len(refused)} without a figure)"
        return f"{value} ({n} draws)" if n else value


# --- the curves ----------------------------------------------------------

def sim_command(curves_name: str, corners: list) -> list:
    """The curve runs' command, without its core count."""
    return ["signoff", "sim", CONFIG, *CURVE_BENCHES, "--corner", ",".join(corners), "--samples", "0", "--out", curves_name]


def modes_command(curves_name: str) -> list:
    """The noise bench at tt in mid and low mode, for the modes' NF curves."""
    return ["signoff", "sim", CONFIG, "noise", "--corner", "tt", "--at", "mode=2,1", "--samples", "0",
            "--out", curves_name + "-modes"]


def simulate(command: list, jobs: int):
    """Runs the curve benches at every corner."""
    print("datasheet.py:", " ".join(command), "-j", str(jobs), flush=True)
    # signoff sim exits 1 when a row it was given misses at a corner that row does not
    # name (here every row runs at every corner); its figures are still written.
    done = subprocess.run(command + ["-j", str(jobs)], cwd=ROOT)
    if done.returncode not in (0, 1):
        raise Missing(f"signoff sim ended with exit code {done.returncode}")


def load_plot(curves: Path, bench: str, corner: str, raw: str, prefix: str = ""):
    """A plot of one run's raw file, or the reason it is missing."""
    folder = curves / "spec" / bench / corner
    try:
        plots = read_raw(folder / raw)
        return (find_plot(plots, prefix) if prefix else plots[-1]), None
    except (RawFileError, OSError, KeyError) as error:
        try:
            _, reasons = read_log(folder / "post.log")
        except Missing:
            reasons = []
        return None, "; ".join(reasons) or str(error)


def corner_plots(curves: Path, corners, bench: str, raw: str, missing: list, prefix: str = ""):
    """(corner, plot) of each corner's run that has the raw file; the others'
    reasons go to missing."""
    for corner in corners:
        p, why = load_plot(curves, bench, corner, raw, prefix)
        if p is None:
            missing.append(f"{bench} at {corner}: {why}")
            continue
        yield corner, p


def figure_of(curves: Path, bench: str, corner: str, name: str):
    try:
        return read_log(curves / "spec" / bench / corner / "post.log")[0].get(name)
    except Missing:
        return None


FOOTER = [""]                             # the run that made the figure, set in main


def save(fig, path: Path, footer: str = ""):
    """Writes the figure, naming the script and the run that made it in its corner."""
    fig.tight_layout(rect=(0, 0.025, 1, 1))
    fig.text(0.995, 0.005, f"generated by doc/datasheet.py from {footer or FOOTER[0]}", ha="right", va="bottom", fontsize=6, color="grey")
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/datasheet.py"})
    plt.close(fig)


def plot_gain_s11(curves, corners, rows_by_name, missing):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT), sharex=True)
    for corner, p in corner_plots(curves, corners, "ac", "ac.raw", missing):
        f = p.scale.real / 1e6
        emf = p.get("v(emfd)")
        vin, vout = p.get("v(inp)") - p.get("v(inn)"), p.get("v(outp)") - p.get("v(outn)")
        ax1.plot(f, 20 * np.log10(np.abs(vout / (emf / 2))), color=COLOURS.get(corner), label=corner)
        ax2.plot(f, 20 * np.log10(np.abs(2 * vin / emf - 1)), color=COLOURS.get(corner))
    ax1.axhline(rows_by_name["gain"]["min"], ls="--", color="grey", lw=1, label="row gain")
    ax2.axhline(rows_by_name["s11"]["max"], ls="--", color="grey", lw=1, label="row s11")
    ax1.set_ylabel("gain, dB")
    ax2.set_ylabel("S11, dB")
    ax2.set_xlabel("frequency, MHz")
    ax1.set_title("Differential voltage gain (EMF/2 to output) and S11, 100 Ω source", fontsize=10)
    ax1.legend(fontsize=8, ncol=3)
    ax2.legend(fontsize=8)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    save(fig, PNG["gain_s11"])


def plot_nf(curves, corners, missing):
    fig, ax = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, p in corner_plots(curves, corners, "noise", "noise.raw", missing, "noise spectral density"):
        factor = rfnoise.noise_factor(p.get("inoise_spectrum"), 100.0)
        avg = figure_of(curves, "noise", corner, "nf_avg_db")
        label = corner + (f", band average {avg:.2f} dB" if avg is not None else "")
        ax.plot(p.scale.real / 1e6, 10 * np.log10(factor), color=COLOURS.get(corner), label=label)
    ax.set_xlabel("frequency, MHz")
    ax.set_ylabel("NF, dB")
    ax.set_title("Spot noise figure, 100 Ω differential source at 290 K", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, PNG["nf"])


def plot_zin(curves, corners, missing):
    fig, axes = plt.subplots(1, 2, figsize=(WIDTH, HEIGHT), sharey=True)
    for corner in corners:
        for ax, raw, sign, mode in ((axes[0], "zindm.raw", -1, "differential"), (axes[1], "zincm.raw", 1, "common")):
            p, why = load_plot(curves, "zin", corner, raw)
            if p is None:
                missing.append(f"zin ({mode} mode) at {corner}: {why}")
                continue
            # each pin's impedance to vss under 1 A test currents; the lesser real part of the two pins
            re_z = np.minimum(p.get("v(inp)").real, (sign * p.get("v(inn)")).real)
            ax.plot(p.scale.real, re_z, color=COLOURS.get(corner), label=corner)
    for ax, mode in zip(axes, ("differential mode", "common mode")):
        ax.set_xscale("log")
        ax.set_yscale("symlog", linthresh=1.0)
        lowest = min((line.get_ydata().min() for line in ax.get_lines()), default=0.0)
        ax.set_ylim(bottom=min(-1.0, 1.5 * lowest))     # room under 0 ohm, and any negative part shown
        ax.axhline(0, ls="--", color="grey", lw=1)
        ax.set_xlabel("frequency, Hz")
        ax.set_title(f"Re(Zin), {mode}, a pin to vss", fontsize=10)
        ax.grid(alpha=0.3, which="both")
    axes[0].set_ylabel("Re(Zin), Ω (linear below 1 Ω)")
    axes[0].legend(fontsize=8)
    save(fig, PNG["zin"])


def plot_startup(curves, corners, rows_by_name, missing):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT), sharex=True)
    for corner, p in corner_plots(curves, corners, "startup", "startfast.raw", missing):
        t = p.scale.real * 1e6
        shown = t <= 10
        settle = figure_of(curves, "startup", corner, "settle_us")
        label = corner + (f", settles {settle:.2f} µs" if settle is not None else "")
        ax1.plot(t[shown], p.get("iref").real[shown] * 1e6, color=COLOURS.get(corner), label=label)
        ax2.plot(t[shown], p.get("vcm").real[shown], color=COLOURS.get(corner))
    ax1.axvline(rows_by_name["settle"]["max"], ls="--", color="grey", lw=1)
    ax2.axvline(rows_by_name["settle"]["max"], ls="--", color="grey", lw=1, label="row settle")
    ax1.set_ylabel("bias reference, µA")
    ax2.set_ylabel("output CM, V")
    ax2.set_xlabel("time from the start of the 1 µs supply ramp, µs (first 10 µs of 20)")
    ax1.set_title("Start-up from every node at 0 V", fontsize=10)
    ax1.legend(fontsize=8)
    ax2.legend(fontsize=8)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    save(fig, PNG["startup"])


def plot_iip2(corners, model: RowFigures | None, tran: RowFigures | None, tran_typ: RowFigures | None, rows_by_name, footer):
    """The model's draws (row iip2) and the transistor draws (iip2_tran rows) at each corner."""
    fig, ax = plt.subplots(figsize=(WIDTH, HEIGHT))
    xs = np.arange(len(corners))
    model_shown = tran_shown = False
    lowest = []
    has_model = model is not None and any(model.draws(c)[0] for c in corners)
    offset = 0.12 if has_model else 0.0
    n_model = model.row.get("samples", 0) if model is not None else 0
    n_tran = ", ".join(f"{rf.row.get('samples')} at {rf.corners[0]}" if len(rf.corners) == 1 else f"{rf.row.get('samples')} a corner"
                       for rf in (tran, tran_typ) if rf is not None)
    for x, corner in zip(xs, corners):
        if has_model:
            got, no = model.draws(corner)
            if got:
                v = [value for _, value in got]
                # spread sideways so that the draws do not hide each other
                ax.scatter(x - offset + 0.06 * np.random.default_rng(1).uniform(-1, 1, len(v)), v, s=10,
                           color="tab:blue", alpha=0.6, label=None if model_shown else f"model, {n_model} draws a corner")
                model_shown, lowest = True, lowest + v
            if no:
                ax.annotate(f"model: {len(no)}\nwithout a figure", (x - offset, 0), xycoords=("data", "axes fraction"),
                            xytext=(0, 4), textcoords="offset points", ha="center", fontsize=7, color="tab:blue")
        draws, refused = {}, {}
        for rf in (tran, tran_typ):
            if rf is not None:
                got, no = rf.draws(corner)
                draws |= dict(got)
                refused |= dict(no)
        if draws:
            v = list(draws.values())
            ax.scatter(np.full(len(v), x + offset), v, marker="x", s=40, color="tab:red",
                       label=None if tran_shown else f"transistors (extracted core), {n_tran}")
            tran_shown, lowest = True, lowest + v
        if refused:
            # above the model's note, which sits at the foot of the same corner
            ax.annotate(f"transistors: {len(refused)}\nwithout a figure", (x, 0), xycoords=("data", "axes fraction"),
                        xytext=(0, 26), textcoords="offset points", ha="center", fontsize=7, color="tab:red")
    for name, style in (("iip2", "--"), ("iip2_stretch", ":")):
        if name in rows_by_name:
            ax.axhline(rows_by_name[name]["min"], ls=style, color="grey", lw=1, label=f"row {name}")
    ax.set_xticks(xs, corners)
    if lowest:
        ax.set_ylim(min(min(lowest), rows_by_name["iip2"]["min"]) - 8, max(lowest) + 5)
    ax.set_ylabel("IIP2, dBm (worse of the two sources)")
    ax.set_title("IIP2 over mismatch draws, tones at 200 and 250 MHz", fontsize=10)
    ax.grid(alpha=0.3, axis="y")
    ax.legend(fontsize=8, loc="upper right")
    save(fig, PNG["iip2"], footer)
    return model_shown, tran_shown


# --- the datasheet -------------------------------------------------------

SI = {"f": "f", "p": "p", "n": "n", "u": "µ", "m": "m", "k": "k", "meg": "M", "g": "G"}


def si(word: str, unit: str) -> str:
    """A SPICE number with its suffix (9.05k, 1u) as a quantity: '9.05 kΩ', '1 µH'."""
    m = re.fullmatch(r"([0-9.]+)(meg|[fpnumkg])?", word.lower())
    if not m:
        return f"{word} {unit}"
    return f"{m.group(1)} {SI.get(m.group(2), '') if m.group(2) else ''}{unit}"


def sha256(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def changed_since(report: dict) -> list:
    """The files that report.json lists as the run's inputs and that differ now."""
    out = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if not path.is_file():
            out.append(f"{name} (gone)")
        elif sha256(path) != digest:
            out.append(name)
    return out


def drawn_cells() -> tuple[list, list]:
    """(cells with a layout, cells on their schematics only) of the configuration."""
    conf = tomllib.loads((ROOT / CONFIG).read_text())
    drawn = [c["name"] for c in conf.get("cell", []) if c.get("layout")]
    return drawn, [c for c in conf.get("library", {}).get("cells", []) if c not in drawn]


def layout_words() -> list:
    """What the last `signoff run signoff/lna_core.toml` here said of the drawn core, if there is one."""
    report = ROOT / "build" / "signoff" / "lna_core" / "report.json"
    if not report.is_file():
        return ["The drawn core's DRC, LVS and layout fault are judged by `signoff run signoff/lna_core.toml`",
                "(no run of it in build/signoff/lna_core when this was written)."]
    r = json.loads(report.read_text())
    when = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    states = ", ".join(f"{name} {c['status']}" for name, c in r["checks"].items() if name in ("drc", "lvs", "pex", "spec", "faults"))
    return ["Its DRC, LVS and layout fault are judged by `signoff run signoff/lna_core.toml`; the run in",
            f"build/signoff/lna_core ({when}) says SIGNOFF {r['verdict']} ({states})."]


def pin_table() -> list:
    m = re.search(r"(?im)^\.subckt\s+lna\s+(.*)$", (ROOT / "cells" / "lna.spice").read_text())
    ports = m.group(1).split() if m else []
    words = {
        "vdd": "supply, 1.2 V (1.08 to 1.32 V)",
        "vss": "ground",
        "inp": "RF input, positive: 50 Ω a half in differential mode (100 Ω differential), off-chip RF choke to vss",
        "inn": "RF input, negative; as inp",
        "outp": "RF output, positive: DC-coupled to the PGA's common-source input, common mode held by the on-chip loop",
        "outn": "RF output, negative; as outp",
        "en_s2": "gain mode: slice 2 on (logic level at vdd, 1 = on); high en_s2 = en_s3 = 1, mid en_s2 alone, low neither",
        "en_s3": "gain mode: slice 3 on, only with slice 2",
        "chg_s2": "slice 2's move: high from A clocks before each flip of en_s2 to B clocks after it, so that the core moves M6, M5 and M4 of the slice one at a time (DR18)",
        "chg_s3": "slice 3's move, as chg_s2",
    }
    if ports != list(words):
        raise Missing(f"cells/lna.spice's lna has ports {ports}, the datasheet knows {list(words)}")
    return ["| pin | function |", "|---|---|"] + [f"| {p} | {words[p]} |" for p in ports]


def fixtures() -> list:
    """The benches' fixtures, with their values read from benches/fixtures.spice."""
    text = (ROOT / "benches" / "fixtures.spice").read_text()

    def value(pattern):
        m = re.search(pattern, text, re.I | re.M)
        if not m:
            raise Missing(f"benches/fixtures.spice has no line matching {pattern!r}")
        return m.group(1)
    r_half = value(r"^rsp\s+sp\s+inp\s+(\S+)")
    l_choke, r_choke = value(r"^lch\s+\S+\s+\S+\s+(\S+)"), value(r"^rch\s+\S+\s+\S+\s+(\S+)")
    w, l, ng = value(r"^xmp\s.*\bw=(\S+)"), value(r"^xmp\s.*\bl=(\S+)"), value(r"^xmp\s.*\bng=(\S+)")
    r_pga = value(r"^rdp\s+\S+\s+\S+\s+(\S+)")
    return [
        f"- Source: 100 Ω differential (two {si(r_half, 'Ω')}, centre at vss), noiseless in the deck: the noise",
        "  figure takes the source's noise at 290 K. The IIP2 benches also run a floating-centre source",
        "  (a balun secondary without a centre tap) on the same draw, and report the worse of the two.",
        f"- Input chokes (off chip): {si(l_choke, 'H')} with {si(r_choke, 'Ω')} across, on each input pin to vss (Q = 30 at 48 MHz).",
        f"- Load: the RF PGA's common-source input, a pair of sg13_lv_nmos (w = {si(w, 'm')}, l = {si(l, 'm')}, {ng} fingers)",
        f"  with {si(r_pga, 'Ω')} drain resistors on its own supply, which the power figure does not count.",
    ]


def runs_text(runs: list) -> str:
    """[(corner, sample)] as 'ff_hot draws 1, 2, 6; tt'."""
    by_corner = {}
    for corner, sample in runs:
        by_corner.setdefault(corner, []).append(sample)
    return "; ".join(c if s == [None] else f"{c} draw{'s' * (len(s) > 1)} {', '.join(map(str, s))}" for c, s in by_corner.items())


def first_clause(text: str) -> str:
    return re.split(r"[:;]", text, maxsplit=1)[0].strip()


def signoff_word(name: str, statuses: dict) -> str:
    """signoff's status of a row in the run, with the first clause of its reason when unmet."""
    if name not in statuses:
        return "not judged in this run (no item in its report)"
    state, text, _ = statuses[name]
    word = {"pass": "met", "fail": "missed", "error": "error"}.get(state, state)
    return word if word.startswith("met") else f"{word}, {first_clause(text)}" if text else word


def is_met(name: str, statuses: dict) -> bool:
    return name in statuses and (statuses[name][0] == "pass" or statuses[name][0].startswith("met"))


def mode_noise(curves: Path, name: str, slices: int):
    """The noise run of one mode at tt: high from the corner curves, mid and low
    from the modes' own folder."""
    if slices == 3:
        return load_plot(curves, "noise", "tt", "noise.raw", "noise spectral density"), curves / "spec" / "noise" / "tt"
    folders = sorted((curves.parent / (curves.name + "-modes") / "spec" / "noise").glob(f"tt_mode_{slices}*"))
    if not folders:
        return (None, f"no noise run of mode {name} under {curves.name}-modes"), None
    folder = folders[0]
    try:
        return (find_plot(read_raw(folder / "noise.raw"), "noise spectral density"), None), folder
    except (RawFileError, OSError, KeyError) as error:
        return (None, str(error)), folder


def plot_modes(curves, missing, footer):
    """Gain and spot NF of each gain mode at tt."""
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT), sharex=True)
    for name, slices in MODES:
        colour = MODE_COLOURS[name]
        p, why = load_plot(curves, "modes", "tt", f"modes_{name}.raw")
        if p is None:
            missing.append(f"modes at tt, {name}: {why}")
        else:
            emf = p.get("v(emfd)")
            gain = 20 * np.log10(np.abs((p.get("v(outp)") - p.get("v(outn)")) / (emf / 2)))
            ax1.plot(p.scale.real / 1e6, gain, color=colour, label=f"{name} (N_G = {slices})")
        (q, why), folder = mode_noise(curves, name, slices)
        if q is None:
            missing.append(f"noise at tt, {name}: {why}")
            continue
        factor = rfnoise.noise_factor(q.get("inoise_spectrum"), 100.0)
        avg = None
        if folder is not None:
            try:
                avg = read_log(folder / "post.log")[0].get("nf_avg_db")
            except Missing:
                avg = None
        label = name + (f", band average {avg:.2f} dB" if avg is not None else "")
        ax2.plot(q.scale.real / 1e6, 10 * np.log10(factor), color=colour, label=label)
    ax1.set_ylabel("gain, dB")
    ax2.set_ylabel("NF, dB")
    ax2.set_xlabel("frequency, MHz")
    ax1.set_title("Gain modes at tt: gain (EMF/2 to output) and spot noise figure", fontsize=10)
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
        ax.legend(fontsize=8)
    save(fig, PNG["modes"], footer)


def modes_table(curves: Path, figures: dict, run_name: str) -> list:
    """Each mode's figures at tt: the curves' own (gain, S11) and the signoff run's rows."""
    def curve(name):
        return figure_of(curves, "modes", "tt", name)

    def row(name):
        fig = figures.get(name)
        if fig is None:
            return None
        got, _ = fig.draws("tt")
        values = [v for _, v in got]
        return min(values, key=lambda v: margin(fig.row, v)) if values else None

    def show(value, form):
        return "—" if value is None else form.format(value)

    rows = {"high": ("nf", "iip3", "power_high", "iip2"), "mid": ("nf_mid", "iip3_mid", "power_mid", "iip2_mid"),
            "low": ("nf_low", "iip3_low", "power_low", None)}
    L = ["| mode | slices on (N_G) | gain, dB | NF, dB | S11, dB | IIP3, dBm | power, mW | IIP2 (model, worst of its draws), dBm |",
         "|---|---|---|---|---|---|---|---|"]
    for name, slices in MODES:
        nf, iip3, power, iip2 = rows[name]
        L.append(f"| {name} | {slices} | {show(curve(f'gain_min_{name}_db'), '{:.2f}')} | {show(row(nf), '{:.2f}')} | "
                 f"{show(curve(f's11_max_{name}_db'), '{:.2f}')} | {show(row(iip3), '{:+.1f}')} | {show(row(power), '{:.1f}')} | "
                 f"{show(row(iip2) if iip2 else None, '{:+.1f}')} |")
    return L


def post_figures(path: Path) -> dict:
    """The `name = value` lines of a bench run's post.log."""
    out = {}
    for line in path.read_text().splitlines():
        m = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def rtl_parameter(name: str) -> int:
    """A parameter's default in rtl/lna_ctrl.sv (parameter int NAME = N)."""
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", (ROOT / "rtl" / "lna_ctrl.sv").read_text())
    if not m:
        raise Missing(f"rtl/lna_ctrl.sv has no parameter {name}")
    return int(m.group(1))


def ctrl_timing(run: Path, run_name: str) -> list:
    """The control block's timing: its dwell and wait (the RTL's parameters) and,
    at each corner the mode-step bench ran, the worst settling after a move and
    the times from a request (and from reset's release) to the block's last
    move for it, from that run's modestep folders."""
    tclk_us = 1e6 / 27e6
    a, b, d, w = rtl_parameter("A"), rtl_parameter("B"), rtl_parameter("D"), rtl_parameter("W")
    L = [f"A slice move: its chg rises, A = {a} clocks ({a * tclk_us:.2f} µs) later its enable flips, "
         f"B = {b} clocks ({b * tclk_us:.2f} µs) later its chg falls; dwell after each move D = {d} clocks "
         f"({d * tclk_us:.2f} µs); wait before the bypass path opens W = {w} clocks ({w * tclk_us:.2f} µs); "
         "at 27 MHz (rtl/lna_ctrl.sv). Settling is timed from a move's start (chg's rise), the request "
         "times to the end of the block's last move for it (chg's fall). From the mode-step bench of the signoff run in "
         f"`{run_name}` (the block's netlist driving the core):",
         "",
         "| corner | worst settling after a move's start, µs | request to the end of its last move, µs | reset's release to high mode, µs | worst CM excursion, mV |",
         "|---|---|---|---|---|"]
    found = False
    for folder in sorted((run / "spec" / "modestep").glob("*")):
        log = folder / "post.log"
        if not log.is_file():
            continue
        f = post_figures(log)
        need = ("settle_max_us", "request_to_mode_us", "request_to_mode_reset_us", "excursion_max_mv")
        if not all(k in f for k in need):
            L.append(f"| {folder.name} | no figure in its post.log | | | |")
            continue
        found = True
        L.append(f"| {folder.name} | {f['settle_max_us']:.2f} | {f['request_to_mode_us']:.3f} | "
                 f"{f['request_to_mode_reset_us']:.2f} | {f['excursion_max_mv']:.1f} |")
    if not found:
        raise Missing(f"no modestep figures under {run / 'spec' / 'modestep'}")
    return L


def curves_section(curves_name, curves_date, curves_tree, sim_words, run_name, run_date, model_shown, tran_shown,
                   pending_rows, statuses, missing) -> list:
    made = f"`{sim_words}`"
    L = [
        "## Curves",
        "",
        f"Made by {made} ({curves_date}; tree: {curves_tree}), at the five corners with no mismatch,",
        "on the extracted core. The rows' figures above are the signoff run's; the curves' own",
        "figures (legends) are this simulation's.",
        "",
        "![gain and S11](datasheet_gain_s11.png)",
        "",
        f"*Gain and S11 from 48 to 860 MHz at the five corners (bench ac, {made}).*",
        "",
        "![noise figure](datasheet_nf.png)",
        "",
        f"*Spot noise figure at the five corners, the band average in the legend (bench noise, {made}).*",
        "",
        "![input real part](datasheet_zin.png)",
        "",
        f"*Real part of each input pin's impedance to vss, differential and common mode, 1 MHz to 10 GHz, chokes in, no source (bench zin, {made}).*",
        "",
        "![start-up](datasheet_startup.png)",
        "",
        f"*Bias reference current and output common mode after a 1 µs supply ramp from every node at 0 V (bench startup, {made}).*",
        "",
        "![IIP2 over mismatch](datasheet_iip2.png)",
        "",
    ]
    tran_words = "the transistor draws of rows iip2_transistors and iip2_transistors_typical"
    source = f"from the signoff run in `{run_name}` ({run_date}), per draw"
    if model_shown:
        caption = f"IIP2 of the model's draws (row iip2) with {tran_words} marked, {source}."
    else:
        why = pending_rows.get("iip2", (None, ""))[1] or statuses.get("iip2", ("", "no values", None))[1]
        caption = f"IIP2 of {tran_words} alone, {source}: the model's draws (row iip2) have no figure in that run ({first_clause(why.split(';')[0]) if ':' in why.split(';')[0] else why.split(';')[0]})."
    if not tran_shown:
        caption += " No transistor draw has a figure in that run."
    L += [f"*{caption}*", ""]
    if missing:
        L += ["Curves missing from the plots (their runs wrote no raw file):", ""] + [f"- {m}" for m in missing] + [""]
    L += [
        "![lna_core layout](lna_core_layout.png)",
        "",
        "*The drawn core (`make layout`, layout/lna_core.py): input pair, common-source pair, M6 and the",
        "loads at the bottom, the PMOS mirror units of both halves in one common-centroid array above.*",
        "",
    ]
    return L


def not_met_section(rows, figures, statuses, pending, pending_rows, name) -> list:
    L = [
        "## Not met",
        "",
        "Every row that signoff did not find met in this run, and every row on `signoff/pending`, with",
        "its figure in this run and the pending list's reason (whose own figures are from the run it names).",
        "",
    ]
    for r in rows:
        row = r["name"]
        if is_met(row, statuses) and row not in pending_rows:
            continue
        rf = figures[row]
        worst = rf.worst()
        total = sum(len(g) + len(n) for g, n in rf.per_corner.values())
        given = sum(len(g) for g, _ in rf.per_corner.values())
        unit = f" {r['unit']}" if r.get("unit") else ""
        if worst:
            v, c, s = worst
            words = f"worst figure {fmt(r, v)}{unit} at {c}" + (f", draw {s}" if s else "") + \
                    (f" ({given} of {total} runs gave one)" if given < total else "")
        else:
            words = "no figure in this run"
            stand_in = figures.get(STAND_IN.get(row, ""))
            if stand_in and stand_in.worst():
                v, c, s = stand_in.worst()
                words += f"; on transistors ({STAND_IN[row]}) the worst draw is {fmt(r, v)}{unit} at {c}" + (f", draw {s}" if s else "")
        why = pending_rows[row][1] if row in pending_rows else "not on signoff/pending"
        L.append(f"- **{row}** ({limit_text(r)}{'; stretch' * bool(r.get('stretch'))}; signoff: {signoff_word(row, statuses)}): "
                 f"{words}. Pending: {why}")
        if given:
            # the runs without a figure, grouped by their first reason with its numbers left out
            reasons = {}
            for c, (_, no) in rf.per_corner.items():
                for s, text in no:
                    first = text.split("; ")[0] + (" (and more)" if "; " in text else "")
                    key = re.sub(r"[-+]?\d[\d.]*(e[-+]?\d+)?", "#", first)
                    reasons.setdefault(key, (first, []))[1].append((c, s))
            for first, runs in reasons.values():
                L.append(f"  - without a figure: {runs_text(runs)}" + (f"; the first says: {first}" if len(runs) > 1 else f": {first}"))
    others = [(k, v) for k, v in pending.items() if pending_row(k, name, rows) is None]
    if others:
        L += ["", "Other open items on `signoff/pending` (the project's own, not rows):", ""]
        L += [f"- **{k}**: {v}" for k, v in others]
    return L + [""]


def estimates_section(rows, figures, schematic_only) -> list:
    model_rows = [r["name"] for r in rows if source_of(r) != "extracted core"]
    with_figure = [n for n in model_rows if figures[n].worst()]
    L = [
        "## Estimates",
        "",
        "- Wire loads outside the core: the nets between the drawn core, the blocks not drawn and the",
        "  pins carry estimated capacitances to the substrate (10 to 15 fF each, cells/lna.spice);",
        "  every figure of the extracted core includes these estimates.",
        f"- Not drawn, simulated on their schematics with no extraction: {', '.join(schematic_only) or 'none'}.",
    ]
    if with_figure:
        L += [f"- The model's rows ({', '.join(model_rows)}) are the behavioural model's figures (model/), or its",
              "  error against the transistor benches: estimates by construction, held to the transistors by",
              f"  model_iip3 and model_iip2. Rows with a figure in this run: {', '.join(with_figure)}."]
    else:
        L += [f"- The model's rows ({', '.join(model_rows)}) have no figure in this run; the transistor",
              "  rows stand in for the model's IIP2 on fewer draws (6 a corner, 16 at tt, against 40)."]
    L += [
        "- The fixtures are models: the choke a lumped inductor with a fixed Q, the PGA a transistor",
        "  pair with resistor loads, the source ideal; no pad, bond wire or package is included.",
        "",
    ]
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="doc/datasheet.py", description=__doc__.split("\n\n")[0])
    ap.add_argument("run", nargs="?", default="build/signoff/dilnac", help="a finished `signoff run signoff/dilnac.toml` folder")
    ap.add_argument("--curves", default="build/datasheet", help="folder of the curve simulations")
    ap.add_argument("--no-sim", action="store_true", help="read the curve runs already in --curves")
    ap.add_argument("-j", dest="jobs", type=int, default=2, help="cores for signoff sim")
    args = ap.parse_args(argv)
    run, curves = (ROOT / args.run).resolve(), (ROOT / args.curves).resolve()
    run_name = str(run.relative_to(ROOT)) if run.is_relative_to(ROOT) else str(run)
    curves_name = str(curves.relative_to(ROOT)) if curves.is_relative_to(ROOT) else str(curves)

    # the signoff run
    report_path = run / "report.json"
    if not report_path.is_file():
        raise Missing(f"{report_path} is missing: give a finished `signoff run {CONFIG}` folder")
    report = json.loads(report_path.read_text())
    run_date = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    rows, corners_conf, own, benches = load_config(ROOT / CONFIG)
    corners = [c["name"] for c in corners_conf]
    rows_by_name = {r["name"]: r for r in rows}
    values = read_values(run)
    statuses, spec_other = row_statuses(report)
    pending = read_pending()
    pending_rows = {}
    for key, reason in pending.items():
        if row := pending_row(key, report["name"], rows):
            pending_rows[row] = (key, reason)
    figures = {r["name"]: RowFigures(run, r, values, benches, corners) for r in rows}
    drawn, schematic_only = drawn_cells()

    # the curves
    command = sim_command(curves_name, corners)
    sim_words = " ".join(command)
    modes_words = " ".join(modes_command(curves_name))
    if not args.no_sim:
        simulate(command, args.jobs)
        simulate(modes_command(curves_name), args.jobs)
        (curves / "tree.txt").write_text(git_state() + "\n")
    stamps = [p.stat().st_mtime for p in (curves / "spec").glob("*/*/post.log")] if (curves / "spec").is_dir() else []
    if not stamps:
        raise Missing(f"no curve runs under {curves}/spec: run without --no-sim")
    curves_date = datetime.fromtimestamp(max(stamps), timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    tree_file = curves / "tree.txt"
    curves_tree = tree_file.read_text().strip() if tree_file.is_file() else "not recorded"
    missing = []
    FOOTER[0] = f"{sim_words}, {curves_date}"
    plot_gain_s11(curves, corners, rows_by_name, missing)
    plot_nf(curves, corners, missing)
    plot_zin(curves, corners, missing)
    plot_startup(curves, corners, rows_by_name, missing)
    plot_modes(curves, missing, f"{sim_words} and {modes_words}, {curves_date}")
    model_shown, tran_shown = plot_iip2(corners, figures.get("iip2"), figures.get("iip2_transistors"),
                                        figures.get("iip2_transistors_typical"), rows_by_name,
                                        f"the signoff run in {run_name}, {run_date}")

    changed = changed_since(report)
    L = [
        "# dilnac datasheet",
        "",
        f"<!-- Generated by doc/datasheet.py from the signoff run {run_name} ({run_date}); do not edit. -->",
        "",
        f"Generated by `doc/datasheet.py` (`make datasheet`) from the signoff run in `{run_name}`",
        f"(report.json written {run_date}) and from curve simulations in `{curves_name}` ({curves_date});",
        f"tree when written: {git_state()}. Do not edit: run `make datasheet` again.",
        "",
        "## What it is",
        "",
        "dilnac is a fully differential low-noise amplifier for 48 to 860 MHz, the RF front end of a",
        "terrestrial and cable digital TV tuner, on IHP SG13G2 with sg13_lv devices at 1.2 V. It",
        "amplifies by current: a common-gate input pair with cross-coupled positive-current-feedback",
        "mirrors sets the 100 Ω differential match without tying gm1 to it, mirrors of ratio N_G = 3",
        "copy its current into rppd loads, and a common-source pair fed through a coupling capacitor",
        "cancels the input devices' noise and distortion (gm5 = gm1·N_G). A constant-gm bias with a",
        "start-up branch and an output common-mode loop complete it. Its main figure is IIP2 under",
        f"mismatch. Drawn in KLayout: {', '.join(drawn) or 'none'}; not drawn yet: {', '.join(schematic_only) or 'none'}.",
        *layout_words(),
        "",
        *unmet_locked(rows, own, pending_rows),
        "### Pins (subcircuit `lna`, cells/lna.spice)",
        "",
        *pin_table(),
        "",
        "## Conditions",
        "",
        "Every figure below is from the benches in `benches/` on the top level `lna` (cells/lna.spice):",
        f"the drawn core's extraction, {', '.join(schematic_only) or 'nothing'} on the schematic, and estimated wire",
        "loads on the nets between them. The fixtures (`benches/fixtures.spice`):",
        "",
        *fixtures(),
        "",
        "Corners (`signoff/dilnac.limits.toml`): the specification's supply 1.08 to 1.32 V and",
        "temperature −20 to 85 °C, each process extreme with both resistor extremes (the constant-gm",
        "bias makes the rppd spread an axis of its own).",
        "",
        "| corner | MOS | supply, V | temperature, °C | rppd, MIM |",
        "|---|---|---|---|---|",
        *[f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {c.get('res', 'typ')}, {c.get('cap', 'typ')} |"
          for c in corners_conf],
        "",
        "## Rows",
        "",
        f"From `signoff run {CONFIG}` in `{run_name}`, report.json written {run_date} by signoff",
        f"{report.get('version', '?')}. Its verdict:",
        "",
        f"    {verdict_line(report)}",
        "",
    ]
    for item in spec_other:
        if item["name"] == "run":
            L += [f"The spec check could not run: {item['text']}", ""]
    listed = len(report.get("inputs", {}))
    if changed:
        L += [f"Changed since that run, of the {listed} files that report.json lists as its inputs: {', '.join(changed)}.", ""]
    else:
        L += [f"None of the {listed} files that report.json lists as the run's inputs (decks, cells, extraction,",
              "fault patches) has changed since; its scripts and configuration are not on that list.", ""]
    L += [
        "Each corner's cell is the row's worst figure there (over its mismatch draws where it has",
        "them, with their count); \"—\": the row is not held at that corner. The status is signoff's",
        "(\"on the schematic\": signoff's words for a run with cells not drawn); a row on",
        "`signoff/pending` is open, with its reason under *Not met*. Stretch rows gate nothing.",
        "",
        "| row | what | limit | " + " | ".join(corners) + " | source | status |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for r in rows:
        row = r["name"]
        kind = "own row" if row in own else "stretch" if r.get("stretch") else "locked"
        word = signoff_word(row, statuses)
        if row in pending_rows or (row in statuses and statuses[row][2]):
            word = f"open (signoff/pending); signoff: {word}"
        about = r.get("about", "").replace("|", "\\|")
        cells = [figures[row].cell(c) for c in corners]
        L.append(f"| {row} ({kind}) | {about} | {limit_text(r)} | " + " | ".join(cells) + f" | {source_of(r)} | {word} |")
    L += [
        "",
        "Source: *extracted core* is the drawn core's extraction, merged into the schematic's",
        "instances with every capacitance kept (`make pex`), with the cells not drawn on their",
        "schematics and estimated wire loads between them; *model* is the behavioural model (its",
        "benches `iip2` and `model`); *model vs. extracted core* is the model's error against the",
        "transistor bench on the same corner and draw.",
        "",
    ]
    L += curves_section(curves_name, curves_date, curves_tree, sim_words, run_name, run_date, model_shown, tran_shown,
                        pending_rows, statuses, missing)
    L += [
        "## Gain modes",
        "",
        "Three gain modes switch slices 2 and 3 of M4, M5 and M6 together (en_s2, en_s3), so that",
        "gm5 = gm1·N_G holds in each; M1 to M3 and so the match do not switch. At tt: gain (its least",
        f"from 48 to 860 MHz) and S11 (its worst) from the curve run `{sim_words}`; NF (band average),",
        f"IIP3, power and the model's IIP2 (worst of its draws) from the rows of the signoff run in `{run_name}`",
        "(nf, nf_mid, nf_low; iip3, iip3_mid, iip3_low; power_high, power_mid, power_low; iip2, iip2_mid).",
        "\"—\": no figure (the model's IIP2 is not run in low mode).",
        "",
        *modes_table(curves, figures, run_name),
        "",
        "![gain modes](datasheet_modes.png)",
        "",
        f"*Gain and spot noise figure of each mode at tt (benches modes and noise: `{sim_words}` and `{modes_words}`).*",
        "",
        "## Control block timing",
        "",
        *ctrl_timing(run, run_name),
        "",
    ]
    L += not_met_section(rows, figures, statuses, pending, pending_rows, report["name"])
    L += estimates_section(rows, figures, schematic_only)
    OUT_MD.write_text("\n".join(L))
    for path in PNG.values():
        print(f"datasheet.py: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")
    print(f"datasheet.py: wrote {OUT_MD.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Missing as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)
