"""What doc/crossings.py and doc/mc.py share: reading a run's log and naming the tree.

Both generate records from `signoff sim` runs and judge nothing themselves.
"""

from __future__ import annotations

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class Missing(Exception):
    """A run or a log that a record needs is not there."""


def read_log(log: Path) -> tuple[dict, list]:
    """The figures (name = value) of one run's log, and its lines that say why none came
    (the operating-point check's FAIL lines and a bench's 'no figure' line)."""
    if not log.is_file():
        raise Missing(f"{log} is missing: the run did not happen")
    figures, reasons = {}, []
    for line in log.read_text().splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if m:
            figures[m.group(1)] = float(m.group(2))
        elif "FAIL" in line or "no figure" in line:
            reasons.append(line.strip())
    return figures, reasons


def git_state() -> str:
    """The commit, and the design files that differ from it, when the record is written."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    head = git("rev-parse", "--short", "HEAD").strip()
    dirty = [line[3:] for line in git("status", "--porcelain", "--", "cells", "benches", "rfmeas").splitlines()]
    return f"commit {head}" + (f", with uncommitted changes in {', '.join(dirty)}" if dirty else "")
