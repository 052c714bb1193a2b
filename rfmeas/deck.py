"""A bench deck for a command bench: `compose(deck, header, netlist, params)`.

signoff gives a command bench the corner's header ($SIGNOFF_HEADER: models,
corner, seed, the supply's .param) and the cells ($SIGNOFF_NETLIST); a plain
deck of benches/ is made into a run deck by putting both after its title line,
making its relative includes absolute, dropping its own vdd (the header's
holds) and setting the listed parameters. The devices stay in the deck's order,
so the kit draws the same mismatch as in the plain bench (DR7).

The gain mode (the core's slices on: 3 high, 2 mid, 1 low, DR9) is a row's
`at = {mode = N}`: signoff hands it to a deck as `.param mode=N` and to a
command bench as $SIGNOFF_MODE, absent at the default, 3 (`mode()`). A command
bench sets its decks' own `.param mode` line to it (compose's params).
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

MODES = (1, 2, 3)           # slices on
DEFAULT_MODE = 3


def mode() -> int:
    """The run's gain mode from $SIGNOFF_MODE (a row's `at`), 3 where it is absent."""
    text = os.environ.get("SIGNOFF_MODE", "").strip()
    if not text:
        return DEFAULT_MODE
    try:
        value = float(text)
    except ValueError:
        value = float("nan")
    if value not in MODES:
        raise ValueError(f"SIGNOFF_MODE={text!r}: the gain mode is the slices on, one of {MODES}")
    return int(value)


def compose(deck: Path, header: Path, netlist: Path, params: dict | None = None) -> str:
    params = dict(params or {})
    lines = Path(deck).read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        inc = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        par = re.match(r"\s*\.param\s+(\w+)\s*=", line, re.I)
        if inc:
            line = f".include {(Path(deck).parent / inc.group(1)).resolve()}"
        elif par and par.group(1).lower() == "vdd":
            continue
        elif par and par.group(1).lower() in params:
            line = f".param {par.group(1)}={params.pop(par.group(1).lower())}"
        out.append(line)
    if params:
        raise ValueError(f"{deck}: no .param line for {sorted(params)}")
    return "\n".join(out) + "\n"


def ngspice(folder: Path, name: str) -> int:
    """Run ngspice on folder/NAME.sp there, its output in NAME.log; its exit code."""
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def run(folder: Path, text: str, name: str = "run") -> list[str]:
    """Write text to folder/NAME.sp, run ngspice there (log NAME.log) and return
    the operating-point check's problems (benches/opcheck.toml, DR4) with a
    non-zero exit of ngspice among them; an empty list is a good run."""
    from . import opcheck
    from .post import RULES

    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    code = ngspice(folder, name)
    problems = opcheck.run_checks(folder / "op.raw", folder / f"{name}.log", RULES)
    if code != 0:
        problems.append(f"ngspice exit {code}")
    return problems
