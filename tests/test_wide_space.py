"""The core's metals keep the kit's wide-line spaces (M1.e, M1.f, Mn.e, Mn.f).

The kit's KLayout deck, as `signoff run signoff/lna_core.toml` runs it,
reported none of these on the core or on the planted case below, whose
Metal5 plates wider than 10 um stand 0.4 um apart; tests/wide_space.py
stands in for these ten rules (M1.e, M1.f, M2.e to M5.f) and no others. Needs
build/layout/lna_core.gds (make layout); without it the test fails.

The planted case tests/faults/mim_plates_close.patch (a deliberate test
bug, applied to a copy of the layout script) draws the mirror array's
bypass MIM 11 um wide again: the check must find its Metal5 plates.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RULES = [f"M{n}.{x}" for n in range(1, 6) for x in ("e", "f")]


def klayout(args, tmp):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    env = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=str(tmp), PDK_ROOT=str(kit.parents[2]))
    done = subprocess.run(["klayout", "-zz"] + args, cwd=tmp, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def check(gds, tmp):
    """{rule: count} from tests/wide_space.py; every rule must be there, every line read."""
    out = klayout(["-r", str(ROOT / "tests" / "wide_space.py"), "-rd", f"gds={gds}"], tmp)
    counts, checked = {}, None
    for line in out.splitlines():
        m = re.fullmatch(r"(M\d\.[ef]) (\d+)( .*)?", line.strip())
        if m:
            counts[m.group(1)] = int(m.group(2))
            continue
        m = re.fullmatch(r"checked (\d+) rules", line.strip())
        assert m, f"unread line: {line!r}"
        checked = int(m.group(1))
    assert checked == len(RULES) and sorted(counts) == sorted(RULES), out
    return counts, out


def test_core_keeps_wide_spaces(tmp_path):
    gds = ROOT / "build" / "layout" / "lna_core.gds"
    assert gds.exists(), "build/layout/lna_core.gds is missing: run make layout"
    counts, out = check(gds, tmp_path)
    assert not any(counts.values()), out


def test_planted_close_plates_found(tmp_path):
    work = tmp_path / "copy"
    (work / "layout").mkdir(parents=True)
    shutil.copy(ROOT / "layout" / "lna_core.py", work / "layout" / "lna_core.py")
    patch = ROOT / "tests" / "faults" / "mim_plates_close.patch"
    done = subprocess.run(["patch", "-p1", "-F0", "-i", str(patch)], cwd=work, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    gds = work / "lna_core.gds"
    klayout(["-r", str(work / "layout" / "lna_core.py"), "-rd", f"out={gds}"], work)
    counts, out = check(gds, work)
    assert counts["M5.f"] > 0, out
