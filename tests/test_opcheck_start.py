"""The operating-point check of a bench whose transient is its first analysis
(modestep, ctrlstep): benches/opcheck_save.inc and benches/opcheck_start.inc are
benches/opcheck_start.py's output from benches/opcheck.inc as it stands (every
vector its lets read saved ahead of the transient and copied from its first
point), and opcheck.inc runs `op` and reads the device's own value only when
opcheck_start.inc has not set opcheck_have_op.
"""

import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import opcheck_start  # noqa: E402


def test_generated_files_are_up_to_date():
    names, devices = opcheck_start.vectors((BENCHES / "opcheck.inc").read_text())
    assert (BENCHES / "opcheck_save.inc").read_text() == opcheck_start.save_inc(names)
    assert (BENCHES / "opcheck_start.inc").read_text() == opcheck_start.start_inc(names, devices)
    assert devices == {"i_start": "@n.xdut.xbias.xmst.nsg13_lv_nmos[ids]"}
    assert len(names) > 70


def test_op_and_device_values_are_guarded():
    lines = [line.strip() for line in (BENCHES / "opcheck.inc").read_text().splitlines()
             if not line.startswith("*")]
    op = lines.index("op")
    assert lines[op - 2:op + 2] == ["if $?opcheck_have_op", "else", "op", "end"]
    device = next(k for k, line in enumerate(lines) if re.match(r"let i_start\s*=\s*@", line))
    assert lines[device - 2:device] == ["if $?opcheck_have_op", "else"]
    assert lines[device + 1] == "end"
    assert lines[-1] == "unset opcheck_have_op"


def test_every_bench_with_a_transient_first_saves_and_copies():
    for deck in ("modestep.sp", "ctrlstep.sp"):
        text = (BENCHES / deck).read_text()
        save, tran = text.index(".include opcheck_save.inc"), text.index("\ntran ")
        start, check = text.index(".include opcheck_start.inc"), text.index(".include opcheck.inc")
        assert save < tran < start < check, deck
        assert "\nop\n" not in text[:check], deck
