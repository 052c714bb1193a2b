"""benches/cmloop.sp's opened top level is cells/lna.spice with the loop broken at vctl.

cmloop opens the CM loop at the core's port vctl, so it holds its own copy of
the top level (doc/notes/cmloop-wire-loads.md: a copy without the wire-load
estimates once measured a lighter circuit). Its subcircuit lna_cmbreak must
hold every line of the lna subcircuit, in the same order, except the CM
amplifier's output, which drives vctl_o, and add only the two probes.
"""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt " + name + " "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return lines


def test_cmloop_copies_the_top_level():
    top = body(ROOT / "cells/lna.spice", "lna")
    opened = body(ROOT / "benches/cmloop.sp", "lna_cmbreak")
    probes = [line for line in opened if line.split()[0] in ("vx", "ix")]
    assert [p.split()[0] for p in probes] == ["vx", "ix"]
    copied = [line for line in opened if line not in probes]
    wanted = [line.replace(" vctl cmfb", " vctl_o cmfb") if line.startswith("xcmfb") else line for line in top]
    assert copied == wanted
