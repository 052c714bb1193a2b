// lna_ctrl: the gain-mode sequencer of dilnac (stage 7 of the architecture).
// It takes the requested mode from another clock domain through a two-flop
// synchroniser a bit and a filter that accepts a word only when it reads the
// same on two consecutive clocks (DR20), and walks the core to that mode one
// move at a time: a slice enable, the bypass path or the core, each move
// followed by a wait, with a pulse on a slice's Rb shunt at each move of that
// slice (DR18). Reset puts the core on, both slices off and the bypass path on,
// and the block then walks to the requested mode by the same sequence (DR24).
//
// Moves, one per wait, toward the target:
//   toward a lower slice count: slice 3 off, then slice 2 off;
//   into bypass (mode 3): the slices off as above, en_byp on, en_core off;
//   out of bypass: en_core on, en_byp off, then slice 2 on, then slice 3 on.
// The wait after en_core on (and after reset, which turns it on) is W clocks,
// after every other move D clocks. A request taken during a wait retargets
// the sequence at the next move; no wait or pulse is cut short.
// rst_n is asserted asynchronously and released synchronously to clk, by the
// two-flop reset synchroniser below. Every output is a flip-flop's output.

`timescale 1ns / 1ps

module lna_ctrl #(
  // Dwell after a move, in clocks of 37 ns: 81 = 3.0 us. D comes from the
  // mode-step bench's settling at ss_hot with margin: settle_max_us 1.53 us
  // there (signoff run of 2ce9e6e, the enables from PWL levels), about
  // twice that.
  parameter int D = 81,
  // Wait after the core is turned on before the bypass path is turned off:
  // W * 37 ns = 5.9 us, longer than the 5 us bias settling row.
  parameter int W = 160,
  // Rb shunt pulse, in clocks: 3 * 37 ns = 111 ns, about 100 ns (DR18).
  // It must end within the dwell that follows its move: 1 <= P < D.
  parameter int P = 3
) (
  input  logic       clk,      // 27 MHz reference clock
  input  logic       rst_n,    // asserted low asynchronously, released synchronously
  input  logic [1:0] mode,     // requested mode, from another clock domain: 0 high, 1 mid, 2 low, 3 bypass
  output logic       en_s2,    // slice 2 on (high and mid)
  output logic       en_s3,    // slice 3 on (high only), never without slice 2
  output logic       chg_s2,   // slice 2's Rb shunt: P clocks at each move of slice 2
  output logic       chg_s3,   // slice 3's Rb shunt: P clocks at each move of slice 3
  output logic       en_core,  // core and CM loop on
  output logic       en_byp,   // bypass path on
  output logic       busy      // a move is due, being made, or its wait has not ended
);

  localparam logic [1:0] HIGH = 2'd0, MID = 2'd1, LOW = 2'd2, BYPASS = 2'd3;
  localparam int TW = $clog2((D > W ? D : W) + 1);  // timer width
  localparam logic [TW-1:0] WAIT_D = TW'(D - 1);
  localparam logic [TW-1:0] WAIT_W = TW'(W - 1);
  localparam logic [TW-1:0] PULSE_END = TW'(D - P);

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
  logic [TW-1:0] timer;        // clocks left of the present wait; a move only at 0
  logic en_s2_n, en_s3_n, en_core_n, en_byp_n, chg_s2_n, chg_s3_n, busy_n;
  logic [TW-1:0] timer_n;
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
    move      = 1'b0;

    // the pulse ends P clocks after its move, inside the dwell
    if (timer == PULSE_END) begin
      chg_s2_n = 1'b0;
      chg_s3_n = 1'b0;
    end

    // one move, in this order of priority, when the wait is over
    if (have && timer == '0) begin
      move    = 1'b1;
      timer_n = WAIT_D;
      if (en_s3 && !want_s3) begin              // slice 3 off first
        en_s3_n  = 1'b0;
        chg_s3_n = 1'b1;
      end else if (en_s2 && !want_s2) begin     // then slice 2 off
        en_s2_n  = 1'b0;
        chg_s2_n = 1'b1;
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
        en_s2_n  = 1'b1;
        chg_s2_n = 1'b1;
      end else if (want_s3 && !en_s3) begin     // then slice 3 on
        en_s3_n  = 1'b1;
        chg_s3_n = 1'b1;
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
    busy_n = !have_n || move || (timer != '0) || !at_target;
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
