"""The control block's transistor netlist: its gate-level netlist written as SPICE
by Yosys `write_spice` onto the kit's standard cells' SPICE (make gl).

    python3 benches/lna_ctrl_spice.py GL.v STDCELL.spice OUT.spice

write_spice writes an instance's pins in the order of its cell's module, and
the flow's netlist knows its cells only by their pin names, without supply
pins; the kit's .subckt lines end VDD VSS. So each cell's module is read from
its .subckt line (its pins in that order, VDD and VSS left out), Yosys adds VDD
and VSS as ports of every module and connects them down the hierarchy, and
then writes `.SUBCKT lna_ctrl clk rst_n mode.1 mode.0 en_s2 ... busy VDD VSS`.
The result is checked against the .subckt lines: every instance's cell is a
kit cell with as many pins as its .subckt line, and ends VDD VSS; each pin's
net is the one the Verilog netlist gives that pin (the instances compared as
a whole, cell and nets in the kit's pin order, since write_spice numbers them
in its own order); the port list is the block's. Any mismatch exits non-zero.
"""

from __future__ import annotations

import re
import subprocess
from collections import Counter
import sys
import tempfile
from pathlib import Path

PORTS = ["clk", "rst_n", "mode.1", "mode.0", "en_s2", "en_s3", "chg_s2", "chg_s3",
         "en_core", "en_byp", "busy", "VDD", "VSS"]


def subckts(spice: Path) -> dict[str, list[str]]:
    """Each kit cell's pins, in its .subckt line's order (VDD VSS included)."""
    cells = {}
    for line in spice.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            cells[words[1]] = words[2:]
    if not cells:
        raise SystemExit(f"lna_ctrl_spice: no .subckt line in {spice}")
    return cells


def stubs(cells: dict[str, list[str]]) -> str:
    """Empty Verilog modules with each cell's logic pins in the SPICE order."""
    out = []
    for name, pins in cells.items():
        if pins[-2:] != ["VDD", "VSS"]:
            raise SystemExit(f"lna_ctrl_spice: {name}'s .subckt line does not end VDD VSS: {pins}")
        logic = pins[:-2]
        if logic:
            out.append(f"module {name}({', '.join(logic)}); inout {', '.join(logic)}; endmodule")
        else:
            out.append(f"module {name}; endmodule")
    return "\n".join(out) + "\n"


def verilog_instances(gl: str) -> list[tuple[str, dict[str, str]]]:
    """(cell, {pin: net}) of each cell instance of the gate-level netlist, in order."""
    found = []
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.S | re.M)
    for cell, _name, body in pattern.findall(gl):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", body.strip(), re.S))
        found.append((cell, pins))
    return found


def spice_net(verilog_net: str) -> str:
    """write_spice's name of a Verilog net: a bit of a vector as name.bit, an
    escaped name with $ \\ [ ] ( ) < > = as '_', a constant as VDD or VSS."""
    net = verilog_net.strip()
    if re.fullmatch(r"1'[bh]0", net):
        return "VSS"
    if re.fullmatch(r"1'[bh]1", net):
        return "VDD"
    m = re.fullmatch(r"(\w+)\s*\[(\d+)\]", net)
    if m:
        return f"{m.group(1)}.{m.group(2)}"
    if net.startswith("\\"):
        net = net[1:]
    return re.sub(r"[$\\\[\]()<>=]", "_", net)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    gl, spice, out = (Path(a) for a in argv)
    cells = subckts(spice)
    with tempfile.TemporaryDirectory() as tmp:
        stub = Path(tmp) / "sg13g2_pins.v"
        stub.write_text(stubs(cells))
        script = "; ".join([
            f"read_verilog {stub}",
            f"read_verilog {gl}",
            "hierarchy -check -top lna_ctrl",
            # the stubs are empty, so Yosys reads them as black boxes, which
            # `add` leaves alone: unmark them while the supply ports are added
            "setattr -mod -unset blackbox =A:blackbox",
            "add -global_input VDD 1",
            "add -global_input VSS 1",
            "setattr -mod -set blackbox 1 sg13g2_*",
            # a .SUBCKT of lna_ctrl, not its body alone
            "setattr -mod -unset top lna_ctrl",
            f"write_spice -big_endian -pos VDD -neg VSS {out}",
        ])
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if run.returncode:
            print(run.stdout + run.stderr, file=sys.stderr)
            raise SystemExit("lna_ctrl_spice: yosys failed")

    text = out.read_text().splitlines()
    heads = [l.split() for l in text if l.upper().startswith(".SUBCKT")]
    if len(heads) != 1 or heads[0][1] != "lna_ctrl" or heads[0][2:] != PORTS:
        raise SystemExit(f"lna_ctrl_spice: {out}: expected one .SUBCKT lna_ctrl {' '.join(PORTS)}, "
                         f"found {[' '.join(h) for h in heads]}")
    lines = [l.split() for l in text if l.startswith(("X", "x"))]
    # write_spice joins two names of one net by a 0 V source (an assign)
    jumpers = [l.split() for l in text if l.startswith(("V", "v"))]
    other = [l for l in text if l.strip() and l[0] not in "*XxVv."]
    if other or any(len(j) != 5 or j[3:] != ["DC", "0"] for j in jumpers):
        raise SystemExit(f"lna_ctrl_spice: {out}: lines that are no cell instance: {other[:3] or jumpers[:3]}")
    seen = Counter()
    for words in lines:
        name, nets, kind = words[0], words[1:-1], words[-1]
        if kind not in cells:
            raise SystemExit(f"lna_ctrl_spice: {name} is {kind}, no cell of {spice}")
        order = cells[kind]
        if len(nets) != len(order) or nets[-2:] != ["VDD", "VSS"]:
            raise SystemExit(f"lna_ctrl_spice: {name} ({kind}) has nets {nets}, the cell's pins are {order}")
        seen[(kind, tuple(nets[:-2]))] += 1
    want = Counter()
    for cell, pins in verilog_instances(gl.read_text()):
        if cell not in cells:
            raise SystemExit(f"lna_ctrl_spice: {gl} instantiates {cell}, no cell of {spice}")
        missing = [p for p in cells[cell][:-2] if p not in pins]
        if missing:
            raise SystemExit(f"lna_ctrl_spice: a {cell} of {gl} leaves {missing} unconnected")
        want[(cell, tuple(spice_net(pins[p]) for p in cells[cell][:-2]))] += 1
    if seen != want:
        extra, lost = seen - want, want - seen
        raise SystemExit(f"lna_ctrl_spice: {out} and {gl} differ: only in the SPICE {list(extra)[:3]}, "
                         f"only in the Verilog {list(lost)[:3]}")
    print(f"lna_ctrl_spice: {out}: {len(lines)} instances, pins in the kit's .subckt order")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
