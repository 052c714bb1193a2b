"""The control block's views for the mode-step benches (make gl): the transistor
netlist of benches/lna_ctrl_spice.py, each instance's nets in the order of its
kit cell's .subckt line with VDD VSS last, whatever the order of the Verilog's
named pins; and the flip-flop cells' storage node that benches/lna_ctrl_state.py
sets by .ic. Yosys and the kit must be on the machine: without them these fail.
"""

import os
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
import lna_ctrl_spice  # noqa: E402
import lna_ctrl_state  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# named pins in another order than the .subckt lines (mux2_1: X A0 A1 S;
# nand2b_1: Y A_N B; dfrbpq_1: Q CLK D RESET_B), an escaped name, a vector's bits
GL = r"""module lna_ctrl(clk, rst_n, mode, en_s2, en_s3, chg_s2, chg_s3, en_core, en_byp, busy);
  input clk; input rst_n; input [1:0] mode;
  output en_s2; output en_s3; output chg_s2; output chg_s3; output en_core; output en_byp; output busy;
  wire _1_; wire \q[0] ;
  sg13g2_nand2b_1 _a_ (.Y(_1_), .B(mode[0]), .A_N(mode[1]));
  sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_  (.RESET_B(rst_n), .D(_1_), .CLK(clk), .Q(\q[0] ));
  sg13g2_mux2_1 _m_ (.S(\q[0] ), .A1(mode[1]), .A0(_1_), .X(en_s2));
  sg13g2_buf_1 _b1_ (.A(\q[0] ), .X(en_s3));
  sg13g2_buf_1 _b2_ (.A(\q[0] ), .X(chg_s2));
  sg13g2_buf_1 _b3_ (.A(\q[0] ), .X(chg_s3));
  sg13g2_buf_1 _b4_ (.A(\q[0] ), .X(en_core));
  sg13g2_buf_1 _b5_ (.A(\q[0] ), .X(en_byp));
  sg13g2_tiehi _t_ (.L_HI(busy));
endmodule
"""


def test_write_spice_follows_the_kits_pin_order(tmp_path):
    gl, out = tmp_path / "gl.v", tmp_path / "lna_ctrl.spice"
    gl.write_text(GL)
    assert lna_ctrl_spice.main([str(gl), str(KIT), str(out)]) == 0
    text = out.read_text().splitlines()
    head = [line for line in text if line.startswith(".SUBCKT")]
    assert head == [".SUBCKT lna_ctrl clk rst_n mode.1 mode.0 en_s2 en_s3 chg_s2 chg_s3 "
                    "en_core en_byp busy VDD VSS"]
    lines = {tuple(line.split()[1:]) for line in text if line.startswith("X")}
    assert ("en_s2", "_1_", "mode.1", "q_0_", "VDD", "VSS", "sg13g2_mux2_1") in lines
    assert ("_1_", "mode.1", "mode.0", "VDD", "VSS", "sg13g2_nand2b_1") in lines
    assert ("q_0_", "clk", "_1_", "rst_n", "VDD", "VSS", "sg13g2_dfrbpq_1") in lines
    assert ("busy", "VDD", "VSS", "sg13g2_tiehi") in lines
    assert len(lines) == 9


def test_a_cell_outside_the_kit_fails(tmp_path):
    gl, out = tmp_path / "gl.v", tmp_path / "lna_ctrl.spice"
    gl.write_text(GL.replace("sg13g2_tiehi _t_", "nokit_tiehi _t_"))
    with pytest.raises(SystemExit):
        lna_ctrl_spice.main([str(gl), str(KIT), str(out)])


def test_spice_names_of_verilog_nets():
    assert lna_ctrl_spice.spice_net("mode[1]") == "mode.1"
    assert lna_ctrl_spice.spice_net("\\filled[0] ") == "filled_0_"
    assert lna_ctrl_spice.spice_net("_017_") == "_017_"
    assert lna_ctrl_spice.spice_net("1'h0") == "VSS"


def test_flip_flops_store_on_the_node_set_by_ic():
    """Each flip-flop cell's Q is net5 through two inverters (its slave latch)."""
    lna_ctrl_state.check_storage(KIT)
