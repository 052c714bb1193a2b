// lna_ctrl_cosim: the top module that ngspice's d_cosim runs in Icarus
// (simulation="ivlng", benches/modestep.sp), around the control block's
// gate-level netlist (make gl: build/ctrl/lna_ctrl.vvp).
//
// ivlng takes the ports of the first top-level module: the inputs in their
// order of declaration are d_cosim's input vector, the outputs its output
// vector, and a vector port's bits enter MSB first. Scalar ports here, so that
// the deck's two bracketed lists read as the names below, mode's bits too.
// The 1 ps precision is the step in which ivlng advances Icarus to SPICE's
// time (the kit's models alone would give 10 ps).
`timescale 1ns / 1ps

module lna_ctrl_cosim (
  input  wire clk,
  input  wire rst_n,
  input  wire mode1,
  input  wire mode0,
  output wire en_s2,
  output wire en_s3,
  output wire chg_s2,
  output wire chg_s3,
  output wire en_core,
  output wire en_byp,
  output wire busy
);
  lna_ctrl u_ctrl (
    .clk(clk), .rst_n(rst_n), .mode({mode1, mode0}),
    .en_s2(en_s2), .en_s3(en_s3), .chg_s2(chg_s2), .chg_s3(chg_s3),
    .en_core(en_core), .en_byp(en_byp), .busy(busy)
  );
endmodule
