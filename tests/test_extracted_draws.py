"""Seed k draws the same mismatch on the schematic and on the extracted core (DR15).

`make pex` merges the extraction's fingers into the schematic's instances,
in its order and with its names (layout/merge.py). Here the ac bench runs
two mismatch draws at tt on the schematic (signoff sim --schematic) and on
the extracted core, and the per-half mirror ratios I4/I2 of each draw, as
the operating-point check reads them (benches/opcheck.inc), must agree
within 0.02 %: the extraction moves the nominal ratio by about 0.003 %,
while the two draws' ratios differ by about 0.2 %. The control: the
draws differ from each other by more than the tolerance, so the check
could tell unrelated draws apart. Needs build/pex/lna_core.spice
(make pex); without it the test fails.
"""

import subprocess
from pathlib import Path

import pytest

from rfmeas.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
SEED = 5
TOL = 2e-4


def ratios(out):
    found = {}
    for folder in sorted((out / "spec" / "ac").glob("tt_sample_*")):
        plot = read_raw(folder / "op.raw")[0]
        value = {k: float(plot.get(k)[0].real) for k in ("i_m2p", "i_m2n", "i_m4p", "i_m4n")}
        found[folder.name] = (value["i_m4p"] / value["i_m2p"], value["i_m4n"] / value["i_m2n"])
    return found


def run(out, schematic):
    command = ["signoff", "sim", "signoff/dilnac.toml", "ac", "--corner", "tt", "--samples", "2",
               "--seed", str(SEED), "--out", str(out), "-j", "2"] + (["--schematic"] if schematic else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return ratios(out)


def test_one_seed_same_mirror_currents(tmp_path):
    assert (ROOT / "build/pex/lna_core.spice").exists(), "no extracted core: run make pex"
    drawn, wanted = run(tmp_path / "extracted", False), run(tmp_path / "schematic", True)
    assert sorted(drawn) == sorted(wanted) and len(drawn) == 2
    for draw in wanted:
        for half in (0, 1):
            assert drawn[draw][half] == pytest.approx(wanted[draw][half], rel=TOL), (draw, half)
    first, second = sorted(wanted)
    assert max(abs(a / b - 1) for a, b in zip(wanted[first], wanted[second])) > 3 * TOL
