// lna_ctrl: the gain-mode sequencer of dilnac (stage 7 of the architecture).
// It takes the requested mode from another clock domain through a two-flop
// synchroniser a bit and a filter that accepts a word only when it reads the
// same on two consecutive clocks (DR20), and walks the core to that mode one
// move at a time: a slice, the bypass path or the core, each move followed by
// a wait. A slice moves in three steps, so that the core's slice currents
// change one at a time (DR18): its chg rises, A clocks later its en flips, B
// clocks later its chg falls. Reset puts the core on, both slices off and the
// bypass path on, and the block then walks to the requested mode by the same
// sequence (DR24).
//
// Moves, one per wait, toward the target:
//   toward a lower slice count: slice 3 off, then slice 2 off;
//   into bypass (mode 3): the slices off as above, en_byp on, en_core off;
//   out of bypass: en_core on, en_byp off, then slice 2 on, then slice 3 on.
// The wait after en_core on (and after reset, which turns it on) is W clocks,
// after every other move D clocks (after a slice move, from its chg's fall).
// A request taken during a wait retargets the sequence at the next move; a
// slice move once begun, a wait or a pulse is never cut short.
// rst_n is asserted asynchronously and released synchronously to clk, by the
// two-flop reset synchroniser below. Every output is a flip-flop's output.

`timescale 1ns / 1ps

module lna_ctrl #(
  // A slice move's steps, in clocks of 37 ns (the core's order, lna_core):
  // A from chg's rise to en's flip: 32 = 1.19 us, for the M4 headers' slow
  // turn-off (about 0.3 us through 101 kohm, longer at ss and -20 C) before
  // M5 moves; B from en's flip to chg's fall: 36 = 1.33 us, M5's gate through
  // its Rb, Rb (C5 + Cg5) = 0.4 us, before M4 follows. With A = B = 0.8-1.2 us
  // on the schematic the mode-step bench's worst step read 24 mV at tt and
  // ss_hot (doc/notes/modestep.md).
  parameter int A = 32,
  parameter int B = 36,
  // Dwell after a move (after a slice's chg falls), in clocks: 54 = 2.0 us.
  // The output common mode settled within 5 mV 0.2-0.3 us after chg's fall,
  // 2.74-2.81 us after its rise, at tt and ss_hot (doc/notes/modestep.md);
  // the mode-step bench holds each move's settling within three quarters of
  // A + B + D (3.39 us with D = 54; D = 27 left 2.64 us, and tt's first step
  // failed it at 2.74 us).
  parameter int D = 54,
  // Wait after the core is turned on before the bypass path is turned off:
  // W * 37 ns = 5.9 us, longer than the 5 us bias settling row.
  parameter int W = 160
) (
  input  logic       clk,      // 27 MHz reference clock
  input  logic       rst_n,    // asserted low asynchronously, released synchronously
  input  logic [1:0] mode,     // requested mode, from another clock domain: 0 high, 1 mid, 2 low, 3 bypass
  output logic       en_s2,    // slice 2 on (high and mid)
  output logic       en_s3,    // slice 3 on (high only), never without slice 2
  output logic       chg_s2,   // slice 2's move: A + B clocks around its en's flip
  output logic       chg_s3,   // slice 3's move: A + B clocks around its en's flip
  output logic       en_core,  // core and CM loop on
  output logic       en_byp,   // bypass path on
  output logic       busy      // a move is due, being made, or its wait has not ended
);

  localparam logic [1:0] HIGH = 2'd0, MID = 2'd1, LOW = 2'd2, BYPASS = 2'd3;
  localparam int TMAX = (A > B ? A : B) > D ? (A > B ? A : B) : D;
  localparam int TW = $clog2((TMAX > W ? TMAX : W) + 1);  // timer width
  localparam logic [TW-1:0] WAIT_A = TW'(A - 1);
  localparam logic [TW-1:0] WAIT_B = TW'(B - 1);
  localparam logic [TW-1:0] WAIT_D = TW'(D - 1);
  localparam logic [TW-1:0] WAIT_W = TW'(W - 1);

  // ---- reset synchroniser: assertion at once, release on the second edge
  logic rst_m, rst_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s, rst_m} <= 2'b00;
    else        {rst_s, rst_m} <= {rst_m, 1'b1};

  // ---- mode: two flops a bit, then the two-read filter (DR20)
  logic [1:0] mode_m;          // first flop of each bit (may be metastable)
  logic [1:0] mode_s;          // synchronised word
  logic [1:0] mode_p;          // the synchronised word of the clock before
  logic [2:0] filled;          // mode_m, mode_s, mode_p hold samples taken since reset
  logic [1:0] target;          // the request taken
  logic       have;            // a request has been taken since reset
  logic [1:0] target_n;
  logic       have_n;

  always_comb begin
    target_n = target;
    have_n   = have;
    if (&filled && mode_s == mode_p) begin
      target_n = mode_s;
      have_n   = 1'b1;
    end
  end

  // ---- sequencer
  logic [TW-1:0] timer;        // clocks left of the present wait; a step only at 0
  logic [1:0] step;            // a slice move's step: 0 none, 1 chg up (en due), 2 en flipped (chg's fall due)
  logic en_s2_n, en_s3_n, en_core_n, en_byp_n, chg_s2_n, chg_s3_n, busy_n;
  logic [TW-1:0] timer_n;
  logic [1:0] step_n;
  logic want_s2, want_s3, want_byp, move, at_target;

  always_comb begin
    want_byp = (target == BYPASS);
    want_s2  = (target == HIGH) || (target == MID);
    want_s3  = (target == HIGH);

    en_s2_n   = en_s2;
    en_s3_n   = en_s3;
    en_core_n = en_core;
    en_byp_n  = en_byp;
    chg_s2_n  = chg_s2;
    chg_s3_n  = chg_s3;
    timer_n   = (timer != '0) ? timer - 1'b1 : timer;
    step_n    = step;
    move      = 1'b0;

    if (step == 2'd1 && timer == '0) begin      // a slice move: its en flips
      move    = 1'b1;
      step_n  = 2'd2;
      timer_n = WAIT_B;
      if (chg_s3) en_s3_n = !en_s3;
      else        en_s2_n = !en_s2;
    end else if (step == 2'd2 && timer == '0) begin   // then its chg falls
      move     = 1'b1;
      step_n   = 2'd0;
      timer_n  = WAIT_D;
      chg_s2_n = 1'b0;
      chg_s3_n = 1'b0;
    end else if (step == 2'd0 && have && timer == '0) begin
      // one move, in this order of priority, when the wait is over; a
      // slice's move begins with its chg
      move    = 1'b1;
      timer_n = WAIT_D;
      if (en_s3 && !want_s3) begin              // slice 3 off first
        chg_s3_n = 1'b1;
        step_n   = 2'd1;
        timer_n  = WAIT_A;
      end else if (en_s2 && !want_s2) begin     // then slice 2 off
        chg_s2_n = 1'b1;
        step_n   = 2'd1;
        timer_n  = WAIT_A;
      end else if (want_byp && !en_byp) begin   // slices off: bypass on
        en_byp_n = 1'b1;
      end else if (want_byp && en_core) begin   // then the core off
        en_core_n = 1'b0;
      end else if (!want_byp && !en_core) begin // out of bypass: core on, wait W
        en_core_n = 1'b1;
        timer_n   = WAIT_W;
      end else if (!want_byp && en_byp) begin   // then bypass off
        en_byp_n = 1'b0;
      end else if (want_s2 && !en_s2) begin     // slice 2 on first
        chg_s2_n = 1'b1;
        step_n   = 2'd1;
        timer_n  = WAIT_A;
      end else if (want_s3 && !en_s3) begin     // then slice 3 on
        chg_s3_n = 1'b1;
        step_n   = 2'd1;
        timer_n  = WAIT_A;
      end else begin                            // at the target: no move
        move    = 1'b0;
        timer_n = timer;
      end
    end

    // busy after this edge: the position after it against the target after it
    if (target_n == BYPASS)
      at_target = !en_core_n && en_byp_n && !en_s2_n && !en_s3_n;
    else
      at_target = en_core_n && !en_byp_n
                  && (en_s2_n == (target_n != LOW))
                  && (en_s3_n == (target_n == HIGH));
    busy_n = !have_n || move || (timer != '0) || (step_n != 2'd0) || !at_target;
  end

  always_ff @(posedge clk or negedge rst_s) begin
    if (!rst_s) begin
      mode_m  <= 2'b00;
      mode_s  <= 2'b00;
      mode_p  <= 2'b00;
      filled  <= 3'b000;
      target  <= BYPASS;
      have    <= 1'b0;
      timer   <= WAIT_W;   // reset turns the core on: wait W, as after en_core on
      step    <= 2'd0;
      en_s2   <= 1'b0;
      en_s3   <= 1'b0;
      chg_s2  <= 1'b0;
      chg_s3  <= 1'b0;
      en_core <= 1'b1;
      en_byp  <= 1'b1;
      busy    <= 1'b1;
    end else begin
      mode_m  <= mode;
      mode_s  <= mode_m;
      mode_p  <= mode_s;
      filled  <= {filled[1:0], 1'b1};
      target  <= target_n;
      have    <= have_n;
      timer   <= timer_n;
      step    <= step_n;
      en_s2   <= en_s2_n;
      en_s3   <= en_s3_n;
      chg_s2  <= chg_s2_n;
      chg_s3  <= chg_s3_n;
      en_core <= en_core_n;
      en_byp  <= en_byp_n;
      busy    <= busy_n;
    end
  end

endmodule
