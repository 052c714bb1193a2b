"""The control block's state for the ctrlstep bench (make gl): its flip-flops a
few clocks before its first slice move, from its gate-level netlist in Icarus.

    python3 benches/lna_ctrl_state.py GL.v NETLIST.spice STATE.inc

ctrlstep runs the whole synthesised netlist on transistors for one step, the
first move of the reset walk (low -> mid), without the 6.9 us of reset, W and
the bypass dwell before it. So it starts from the state that the netlist has a
few clocks before that move begins (chg_s2's rise). That state comes from the same netlist in Icarus
(the kit's cell models), under the decks' stimulus: the 27 MHz clock with its
first edge at half a period (edges crossing vdd/2 at mid-edge), rst_n released
at TRST, the mode word at mid (01) throughout. The run's time 0 is the
reference's T0 = t_move - LEAD clocks - a quarter clock, in a low phase of the
clock, where every flip-flop's slave latch holds and its master follows D.

Written to STATE.inc (for the deck's netlist):
- .param (and .csparam) ref_t0 (T0), ref_release (rst_n's release, before
  the run: negative), ref_move (the move's clock edge), ref_first (the run's
  first rising clock crossing), ref_check_start and ref_check_end (the two
  checks' times), ref_stop (the move, its dwell and MARGIN after its start:
  A + B + D clocks, read from rtl/lna_ctrl.sv, and MARGIN), all in the run's
  time;
- .ic of each flip-flop's storage node (the slave latch's node that its Q
  buffers: net5 of the kit's dfrbp/dfrbpq cells, checked in their .subckt)
  at its state at T0;
to STATE_save.inc (for the deck's .control, ahead of the transient) the save
of those nodes; and to STATE_check.inc (after the transient): the
count of flip-flops whose storage node is not at the reference's state, just
before the run's first rising clock edge (ctl_off_start: the .ic held) and at
ref_check_end near the run's end (ctl_off_end: the transistors followed the
reference through the step).
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lna_ctrl_spice import spice_net, subckts, verilog_instances  # noqa: E402

TCLK = 1e9 / 27e6          # ns: the decks' reference clock
TEDGE = 0.3                # ns: the clock's edges (and rst_n's)
TRST = 150.0               # ns: rst_n's release
MODE = 1                   # the mode word: mid, so that the reset walk has one slice move
LEAD = 3                   # clocks of the run before the move's first clock edge
MARGIN = 100.0             # ns of the run beyond the move and its dwell
LIMIT = 1000               # clocks of the reference without a move: a failure
FLOPS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2")
STORAGE = "net5"
INSTANCE = "xctl"          # the deck's instance of lna_ctrl


def move_clocks(rtl: Path) -> int:
    """A + B + D of the block's parameters: a slice move and its dwell, in clocks."""
    text = rtl.read_text()
    value = {}
    for name in ("A", "B", "D"):
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise SystemExit(f"lna_ctrl_state: no parameter {name} in {rtl}")
        value[name] = int(found.group(1))
    return value["A"] + value["B"] + value["D"]


def check_storage(spice_lib: Path) -> None:
    """Each flip-flop cell's Q is buffered from STORAGE: Q by an inverter of net1,
    net1 by an inverter of STORAGE (both transistors of each)."""
    text = spice_lib.read_text()
    for cell in FLOPS:
        body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise SystemExit(f"lna_ctrl_state: no .subckt {cell} in {spice_lib}")
        mos = [l.split() for l in body.group(0).splitlines() if l[:1] in "Xx"]
        q = {(m[1], m[2]) for m in mos if m[1] == "Q"}
        n1 = {(m[1], m[2]) for m in mos if m[1] == "net1"}
        if q != {("Q", "net1")} or n1 != {("net1", STORAGE)} or len([m for m in mos if m[1] in ("Q", "net1")]) != 4:
            raise SystemExit(f"lna_ctrl_state: {cell}'s Q is not two inverters from {STORAGE}")


def flops(gl: Path, spice: Path, cells: dict) -> list[tuple[str, str, str]]:
    """(SPICE instance, its Q net in SPICE, the Q net in Verilog) of every flip-flop."""
    qnets = {}
    for cell, pins in verilog_instances(gl.read_text()):
        if cell in FLOPS:
            qnets[spice_net(pins["Q"])] = pins["Q"].strip()
        elif cell not in cells or re.search(r"(df|dl|sdf|latch)", cell):
            raise SystemExit(f"lna_ctrl_state: {cell} holds state, and only {FLOPS} are known here")
    out = []
    for line in spice.read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "Xx" and words[-1] in FLOPS:
            out.append((words[0].lower(), words[1], qnets[words[1]]))
    if not out or len(out) != len(qnets):
        raise SystemExit(f"lna_ctrl_state: {len(out)} flip-flops in {spice}, {len(qnets)} in {gl}")
    return out


def reference(gl: Path, stdcell_v: list[Path], state: list[tuple[str, str, str]], tmp: Path):
    """Run the netlist in Icarus: the state at every quarter clock after a falling
    edge, and the times of chg_s2's rising edges (a slice 2 move's start)."""
    refs = ", ".join(f"dut.{q}{' ' if q.startswith(chr(92)) else ''}" for _, _, q in state)
    tb = tmp / "tb.v"
    tb.write_text(f"""`timescale 1ns / 1ps
module tb;
  reg clk = 1'b0, rst_n = 1'b0;
  reg [1:0] mode = 2'd{MODE};
  wire en_s2, en_s3, chg_s2, chg_s3, en_core, en_byp, busy;
  lna_ctrl dut (.clk(clk), .rst_n(rst_n), .mode(mode), .en_s2(en_s2), .en_s3(en_s3),
    .chg_s2(chg_s2), .chg_s3(chg_s3), .en_core(en_core), .en_byp(en_byp), .busy(busy));
  integer n;
  initial begin
    #({TCLK / 2 + TEDGE / 2:.3f});
    for (n = 0; n < {LIMIT}; n = n + 1) begin
      clk = 1'b1; #({TCLK / 2:.6f});
      clk = 1'b0; #({TCLK / 4:.6f});
      $display("S %0t %b", $realtime, {{{refs}}});
      #({TCLK / 4:.6f});
    end
    $finish;
  end
  initial begin #({TRST + TEDGE / 2:.3f}); rst_n = 1'b1; end
  always @(posedge chg_s2) $display("E %0t", $realtime);
endmodule
""")
    vvp = tmp / "tb.vvp"
    run = subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "tb", "-o", str(vvp), str(tb), str(gl),
                          *map(str, stdcell_v)], capture_output=True, text=True)
    if run.returncode:
        print(run.stderr, file=sys.stderr)
        raise SystemExit("lna_ctrl_state: iverilog failed")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    if run.returncode:
        print(run.stdout + run.stderr, file=sys.stderr)
        raise SystemExit("lna_ctrl_state: vvp failed")
    samples, moves = [], []
    for line in run.stdout.splitlines():
        words = line.split()
        if words[:1] == ["S"]:
            bits = words[2]
            if len(bits) != len(state) or set(bits) - {"0", "1"}:
                raise SystemExit(f"lna_ctrl_state: flip-flops {bits} at {words[1]} ps: an unknown or a wrong count")
            samples.append((float(words[1]) / 1e3, bits))
        elif words[:1] == ["E"]:
            moves.append(float(words[1]) / 1e3)
    if not moves:
        raise SystemExit(f"lna_ctrl_state: no rise of chg_s2 in {LIMIT} clocks")
    return samples, moves[0]


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    gl, spice, out = (Path(a) for a in argv)
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("lna_ctrl_state: PDK_ROOT is not set")
    lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    spice_lib = lib / "spice/sg13g2_stdcell.spice"
    cells = subckts(spice_lib)
    check_storage(spice_lib)
    state = flops(gl, spice, cells)
    with tempfile.TemporaryDirectory() as tmp:
        samples, move = reference(gl, [lib / "verilog/sg13g2_stdcell.v", lib / "verilog/sg13g2_udp.v"],
                                  state, Path(tmp))
    t0 = move - LEAD * TCLK - TCLK / 4
    at_t0 = [bits for when, bits in samples if abs(when - t0) < 0.01]
    end = move + move_clocks(Path(__file__).resolve().parents[1] / "rtl/lna_ctrl.sv") * TCLK + MARGIN
    checks = [(when, bits) for when, bits in samples if when < end - 2 * TCLK]
    if len(at_t0) != 1 or not checks:
        raise SystemExit(f"lna_ctrl_state: no sample of the state at T0 = {t0:.3f} ns or near the end")
    t_end, bits_end = checks[-1]
    first = TCLK / 4                         # the run's first rising crossing
    lines = [
        "* generated by benches/lna_ctrl_state.py (make gl) from the control block's netlist",
        "* in Icarus: its flip-flops' state a few clocks before the first slice move of",
        "* the reset walk with the mode word at mid; times in the run's time (T0 = 0)",
        f".param ref_t0={t0 * 1e-9:.12g}",
        f".param ref_release={(TRST + TEDGE / 2 - t0) * 1e-9:.12g}",
        f".param ref_move={(move - t0) * 1e-9:.12g}",
        f".param ref_first={first * 1e-9:.12g}",
        f".param ref_check_start={(first - TEDGE) * 1e-9:.12g}",
        f".param ref_check_end={(t_end - t0) * 1e-9:.12g}",
        f".param ref_stop={(end - t0) * 1e-9:.12g}",
    ]
    lines += [f".csparam {name}={{{name}}}" for name in
              ("ref_release", "ref_move", "ref_check_start", "ref_check_end", "ref_stop")]
    for (inst, _, _), bit in zip(state, at_t0[0]):
        lines.append(f".ic v({INSTANCE}.{inst}.{STORAGE})={{{'vdd' if bit == '1' else '0'}}}")
    out.write_text("\n".join(lines) + "\n")

    check = [
        "* generated by benches/lna_ctrl_state.py (make gl): the flip-flops against the",
        "* control block's netlist in Icarus, just before the run's first rising clock",
        "* edge (the .ic held) and near the run's end (the step as the reference made it)",
        "let ctl_off_start = 0",
        "let ctl_off_end = 0",
    ]
    for k, ((inst, _, _), b0, b1) in enumerate(zip(state, at_t0[0], bits_end)):
        node = f"v({INSTANCE}.{inst}.{STORAGE})"
        check += [f"meas tran ctl_s{k} find {node} at=$&ref_check_start",
                  f"meas tran ctl_e{k} find {node} at=$&ref_check_end",
                  f"let ctl_off_start = ctl_off_start + ((ctl_s{k} gt vsupply/2) ne {b0})",
                  f"let ctl_off_end = ctl_off_end + ((ctl_e{k} gt vsupply/2) ne {b1})"]
    save = [f"v({INSTANCE}.{inst}.{STORAGE})" for inst, _, _ in state]
    check_path = out.with_name(out.stem + "_check.inc")
    check_path.write_text("\n".join(check) + "\n")
    save_path = out.with_name(out.stem + "_save.inc")
    save_path.write_text("* generated by benches/lna_ctrl_state.py (make gl): the flip-flops' storage nodes\n"
                         + "".join(f"save {' '.join(save[k:k + 8])}\n" for k in range(0, len(save), 8)))
    print(f"lna_ctrl_state: {len(state)} flip-flops; move at {move:.3f} ns, T0 {t0:.3f} ns, "
          f"check at {t_end - t0:.3f} ns of the run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
