// ctrl_ref: reference model of the control block's sequence, for the bench
// only (not synthesisable). It is written from the rules of the block, not
// from its RTL: the block's position is a rung on a ladder
//   0 bypass (core off, bypass on)      1 core and bypass on, slices off
//   2 low    3 mid (slice 2)            4 high (slices 2 and 3)
// and the sequence is a procedure that steps one rung toward the requested
// rung and then waits: W clocks after a step from 0 to 1, D clocks after any
// other step. A step between rungs 2, 3 and 4 moves a slice: its chg high,
// then A clocks later the step itself, then B clocks later its chg low, and
// only then the wait of D. Reset puts it on rung 1 with a wait of W, as if
// the core had just been turned on.
// Its outputs are the values that the block's outputs must show between
// clock edges; the bench samples both at the falling edge.

`timescale 1ns / 1ps

module ctrl_ref #(
  parameter int A = 32,
  parameter int B = 36,
  parameter int D = 54,
  parameter int W = 160
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode,
  output logic       en_s2,
  output logic       en_s3,
  output logic       chg_s2,
  output logic       chg_s3,
  output logic       en_core,
  output logic       en_byp,
  output logic       busy,
  output logic       in_reset,      // the block's synchronised reset is asserted
  output int         taken,         // requests taken since time 0
  output int         glitches       // synchronised words that lasted one clock only
);

  // ---- reset: asserted when rst_n falls, released on the second rising
  // edge of clk that finds rst_n high
  int edges_high;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) edges_high <= 0;
    else if (edges_high < 2) edges_high <= edges_high + 1;
  assign in_reset = (edges_high != 2);

  // ---- the request: each bit sampled on every rising edge, the synchronised
  // word being the sample of two edges before; a word is taken when two
  // consecutive synchronised words agree. hist[k] is the sample of k+1 edges
  // ago; n_hist counts the samples since reset.
  logic [1:0] hist [0:3];
  int         n_hist;
  logic [1:0] request;
  logic       have;

  always @(posedge clk or posedge in_reset) begin
    if (in_reset) begin
      n_hist <= 0;
      have   <= 1'b0;
    end else begin
      hist[0] <= mode;
      hist[1] <= hist[0];
      hist[2] <= hist[1];
      hist[3] <= hist[2];
      if (n_hist < 4) n_hist <= n_hist + 1;
      // synchronised word now: hist[1]; one clock before: hist[2]
      if (n_hist >= 3 && hist[1] === hist[2]) begin
        if (!have || request !== hist[1]) taken <= taken + 1;
        request <= hist[1];
        have    <= 1'b1;
      end
      if (n_hist >= 4 && hist[1] !== hist[2] && hist[2] !== hist[3])
        glitches <= glitches + 1;
    end
  end

  // ---- the ladder
  int  rung;          // present position
  bit  waiting;       // inside the wait that follows a move (or reset)

  function automatic int rung_of(input logic [1:0] m);
    case (m)
      2'd0:    return 4;
      2'd1:    return 3;
      2'd2:    return 2;
      default: return 0;
    endcase
  endfunction

  always_comb begin
    en_core = (rung >= 1);
    en_byp  = (rung <= 1);
    en_s2   = (rung >= 3);
    en_s3   = (rung == 4);
    busy    = !have || waiting || (rung != rung_of(request));
  end

  task reset_state;
    rung    = 1;
    waiting = 1'b1;
    chg_s2  = 1'b0;
    chg_s3  = 1'b0;
  endtask

  // the sequence, started at each release of reset and stopped by reset
  int from, next, goal;
  task walk;
    repeat (W) @(posedge clk);           // reset turned the core on
    waiting = 1'b0;
    forever begin
      goal = have ? rung_of(request) : rung;
      if (goal == rung) begin
        @(posedge clk);
      end else begin
        from    = rung;
        next    = (goal > rung) ? rung + 1 : rung - 1;
        waiting = 1'b1;
        if ((from == 2 && next == 3) || (from == 3 && next == 2)) chg_s2 = 1'b1;
        if ((from == 3 && next == 4) || (from == 4 && next == 3)) chg_s3 = 1'b1;
        if (chg_s2 || chg_s3) begin
          repeat (A) @(posedge clk);
          rung = next;
          repeat (B) @(posedge clk);
          chg_s2 = 1'b0;
          chg_s3 = 1'b0;
          repeat (D) @(posedge clk);
        end else begin
          rung = next;
          repeat ((from == 0) ? W : D) @(posedge clk);
        end
        waiting = 1'b0;
      end
    end
  endtask

  initial begin
    taken    = 0;
    glitches = 0;
    reset_state();
    forever begin
      wait (in_reset === 1'b1);
      reset_state();
      wait (in_reset === 1'b0);
      fork : life
        walk();
        @(posedge in_reset);
      join_any
      disable life;
    end
  end

endmodule
