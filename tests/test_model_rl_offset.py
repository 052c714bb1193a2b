"""DR6: a forced 1 % R_L offset moves the model's IIP2 and the transistors' alike.

The test copies the project's netlists and benches into its own folder and puts
an ideal 0.55 ohm (1 % of R_L's 55 ohm) in series with R_Lp of the extracted
core, between outp and the rppd: no kit device is added, so nothing else is
drawn differently. At tt without mismatch the halves then differ only by it
(and the layout's own asymmetry), and its IM2 is the common-mode product
converted by the unequal loads (weight about 1.5 dR/R). `iip2_tran` runs the
transistor two-tone with both sources and the model on the same netlist; the
model's IIP2 must agree with the transistors' within 1.5 dB for each source,
and the transistors' must fall well below the unmodified core's (iip2_tran at
tt without mismatch on the extracted core with the gain-mode switches:
+74.1 dBm grounded, +69.6 dBm floating). Needs build/pex/lna_core.spice
(make pex).

Expected miss, listed in MOVE_MISSES: under the floating source the offset
does not move the transistors' IIP2 on the core with the gain-mode
switches. The layout's own imbalance gives +69.6 dBm there, about the
offset's own product and partly against it: with the offset +71.2 dBm (the
model +71.4 dBm, so the model still follows). On the core before the
switches the same offset took it from +71.1 to +64.3 dBm.

Expected miss while the extracted core is older than the schematic: the
gain-mode switches added the ports en_s2, en_s3, chg_s2 and chg_s3 to
lna_core, and an extraction of the layout without them cannot be
instantiated by cells/lna.spice. The test then stops as an expected failure
with that reason (its ports against the schematic's), and runs as soon as the
extraction has the schematic's ports.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OFFSET_OHM = 0.55
NOMINAL_DBM = {"grounded": 74.1, "floating": 69.6}
SOURCES = ("grounded", "floating")
MOVE_MISSES = {"floating": "the layout's own imbalance under the floating source (+69.6 dBm) is "
                           "about the offset's product and partly against it: +71.2 dBm with it"}


def ports(path: Path) -> list:
    """The port list of lna_core's .subckt line (with its + continuations)."""
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+lna_core\b", line, re.I))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def figures(text: str) -> dict:
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    assert (ROOT / "build/pex/lna_core.spice").exists(), "no extracted core: run make pex"
    extracted, schematic = ports(ROOT / "build/pex/lna_core.spice"), ports(ROOT / "cells/lna_core.spice")
    if extracted != schematic:
        pytest.xfail(f"the extracted core is older than the schematic: its ports {' '.join(extracted)} "
                     f"against {' '.join(schematic)} (the gain-mode controls); make pex on a layout "
                     f"with them")
    work = tmp_path_factory.mktemp("rl_offset")
    for part in ("cells", "benches", "rfmeas", "model", "signoff", "build/pex", "build/layout"):
        shutil.copytree(ROOT / part, work / part, ignore=shutil.ignore_patterns("__pycache__"))
    core = work / "build/pex/lna_core.spice"
    text = core.read_text()
    line = re.search(r"^xng\.xrlp outp (.*)$", text, re.M)
    assert line, "R_Lp not found in the extracted core"
    core.write_text(text.replace(line.group(0), f"xng.xrlp dr6_outp {line.group(1)}\n"
                                 f"rdr6 outp dr6_outp {OFFSET_OHM}"))
    done = subprocess.run(["signoff", "sim", "signoff/dilnac.toml", "iip2_tran", "--corner", "tt",
                           "--samples", "0", "--out", str(work / "out")],
                          cwd=work, capture_output=True, text=True)
    logs = list((work / "out").rglob("command.log"))
    assert len(logs) == 1, done.stdout + done.stderr
    found = figures(logs[0].read_text())
    assert "iip2_error_db" in found, logs[0].read_text()
    return found


@pytest.mark.parametrize("source", SOURCES)
def test_model_follows_the_transistors(offset_run, source):
    tran = offset_run[f"iip2_{source}_dbm"]
    model = offset_run[f"iip2_model_{source}_dbm"]
    assert abs(model - tran) <= 1.5, f"model {model:+.1f} dBm against transistors {tran:+.1f} dBm"


@pytest.mark.parametrize("source", [pytest.param(s, marks=pytest.mark.xfail(reason=MOVE_MISSES[s], strict=True))
                                    if s in MOVE_MISSES else s for s in SOURCES])
def test_offset_moves_the_transistors(offset_run, source):
    """The offset's product dominates: the transistors' IIP2 falls 3 dB or more
    below the unmodified core's."""
    tran = offset_run[f"iip2_{source}_dbm"]
    assert tran < NOMINAL_DBM[source] - 3, "the offset did not move the transistors' IIP2"
