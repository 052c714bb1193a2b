"""Run ngspice in a test's own directory, with the IHP kit's start file when asked."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_ngspice(workdir: Path, deck: str, name: str = "deck", kit: bool = False):
    """`ngspice -b name.cir` in workdir; returns (exit code, stdout + stderr).

    Fails the test, never skips it, when ngspice or the kit is missing.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH")
    if kit:
        osdi = [KIT / "osdi" / f for f in ("psp103.osdi", "r3_cmc.osdi")]
        missing = [str(p) for p in osdi + [KIT / "models" / "cornerRES.lib"] if not p.is_file()]
        if missing:
            pytest.fail(f"IHP kit files missing: {missing}")
        (workdir / ".spiceinit").write_text(
            "set num_threads=1\n" + "".join(f"osdi '{p}'\n" for p in osdi))
    (workdir / f"{name}.cir").write_text(deck)
    proc = subprocess.run([exe, "-b", f"{name}.cir"], cwd=workdir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    return proc.returncode, log


def transient(workdir: Path, deck: str, raw: str, vector: str):
    """Run a deck that writes `vector` of its transient to `raw` in workdir; (t, v)."""
    from rfmeas.raw import find_plot, read_raw
    workdir.mkdir()
    rc, log = run_ngspice(workdir, deck)
    assert rc == 0, log
    p = find_plot(read_raw(workdir / raw), "Transient")
    return p.scale, p.get(vector)
