// ctrl_tb: self-checking Icarus bench of the control block (rtl/lna_ctrl.sv).
// The block and a reference model of its sequence (tb/ctrl_ref.sv) see the
// same clock, reset and mode word; on every falling edge of clk the bench
// compares the seven outputs of the two, and holds the block's outputs to the
// invariants of the sequence. Stimulus, from a fixed seed (+seed=N, default 1):
//   - directed: the reset walk into each kind of mode, bypass held through a
//     reset (DR24), and each two-bit change of the mode word with its bits
//     straddling a rising edge of clk from a settled mode (DR20);
//   - random: N_REQ requests, each word's two bits changing at random times
//     unrelated to clk and 0 to one clock period apart, so that the
//     intermediate word (00 or 11 on 01 <-> 10) is sometimes sampled for one
//     clock; gaps from one clock (a request during a sequence) to long enough
//     to settle; resets asserted and released at random times mid-sequence,
//     some shorter than a clock, some with the request changing under them.
// Counts printed at the end, one a line:
//   checks        every check made: one comparison of the seven outputs with
//                 the reference a clock, three invariants a clock (slice 3
//                 only with slice 2; en_core or en_byp; never both chg high),
//                 and at the start of each move (en_core or en_byp moving, or
//                 a slice's chg rising): one start at a time, at least its
//                 wait after the last move's end (W after en_core on or
//                 reset, D after any other move, a slice move ending at its
//                 chg's fall), no slice's chg high under a move of en_core or
//                 en_byp, en_byp off at least W clocks after en_core on; at
//                 each flip of a slice's en: that slice's chg high for exactly
//                 A clocks before it and no other flip in that pulse, the
//                 other enables still; at each fall of chg: one flip of that
//                 slice's en exactly B clocks before it (one pulse a move);
//                 at each reset assertion, each output bit known and at its
//                 reset value;
//   mismatches    the checks that failed, comparisons and invariants alike;
//   reset_unknown output bits read as x or z ($isunknown, bit by bit) from the
//                 first assertion of reset on: at the instant after each
//                 assertion and on every falling edge of clk.
// No other line of the form "name = number" is printed.

`timescale 1ns / 1ps

module ctrl_tb;

  parameter int A = 32;                  // the block's defaults; -P overrides them for a trial
  parameter int B = 36;
  parameter int D = 54;
  parameter int W = 160;
  localparam int MOVE = A + B + D;       // a slice move and its dwell
  localparam int N_REQ = 400;            // random requests
  localparam int HALF_PS = 18518;        // 27 MHz: 37.036 ns a period
  localparam int PERIOD_PS = 2 * HALF_PS;
  localparam int MAX_CLOCKS = 2000000;   // bound on the run, by count

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [1:0] mode = 2'd0;

  // the block
  logic en_s2, en_s3, chg_s2, chg_s3, en_core, en_byp, busy;
  lna_ctrl #(.A(A), .B(B), .D(D), .W(W)) dut (
    .clk(clk), .rst_n(rst_n), .mode(mode),
    .en_s2(en_s2), .en_s3(en_s3), .chg_s2(chg_s2), .chg_s3(chg_s3),
    .en_core(en_core), .en_byp(en_byp), .busy(busy));

  // the reference
  logic r_en_s2, r_en_s3, r_chg_s2, r_chg_s3, r_en_core, r_en_byp, r_busy;
  logic r_in_reset;
  int   r_taken, r_glitches;
  ctrl_ref #(.A(A), .B(B), .D(D), .W(W)) ref_model (
    .clk(clk), .rst_n(rst_n), .mode(mode),
    .en_s2(r_en_s2), .en_s3(r_en_s3), .chg_s2(r_chg_s2), .chg_s3(r_chg_s3),
    .en_core(r_en_core), .en_byp(r_en_byp), .busy(r_busy),
    .in_reset(r_in_reset), .taken(r_taken), .glitches(r_glitches));

  always #(HALF_PS * 1.0e-3) clk = ~clk;   // rising edges at HALF_PS + k * PERIOD_PS

  // ---- counts
  int checks = 0, mismatches = 0, reset_unknown = 0;
  int n_clocks = 0, n_resets = 0, n_requests = 0, n_printed = 0;
  bit started = 1'b0;

  logic [6:0] d_out, r_out;
  assign d_out = {en_s2, en_s3, chg_s2, chg_s3, en_core, en_byp, busy};
  assign r_out = {r_en_s2, r_en_s3, r_chg_s2, r_chg_s3, r_en_core, r_en_byp, r_busy};

  function automatic logic chg_now_of(input int k);
    return k ? chg_s3 : chg_s2;
  endfunction

  task automatic fail(input string what);
    mismatches++;
    if (n_printed < 20) begin
      $display("FAIL at clock %0d (%0.3f us): %s; block %b, reference %b (en_s2 en_s3 chg_s2 chg_s3 en_core en_byp busy)",
               n_clocks, $realtime / 1000.0, what, d_out, r_out);
      n_printed++;
    end
  endtask

  function automatic int count_unknown(input logic [6:0] v);
    int n = 0;
    for (int i = 0; i < 7; i++)
      if ($isunknown(v[i])) n++;
    return n;
  endfunction

  // ---- random numbers from the fixed seed
  int seed;
  function automatic int rnd(input int lo, input int hi);   // lo..hi inclusive
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    if (r < 0) r = 0;                   // -2^31
    return lo + (r % (hi - lo + 1));
  endfunction

  // a delay of ps picoseconds, moved on by 1 ps when it would end on a rising
  // edge of clk, so that the block and the reference sample the same value
  task automatic free_delay(input int ps);
    longint now, t;
    now = longint'($realtime * 1000.0 + 0.5);
    t = now + ps;
    if (t % PERIOD_PS == HALF_PS) t++;
    if (t > now) #((t - now) * 1.0e-3);
  endtask

  // a new mode word: the bits change in random order, the second 0 to one
  // clock period after the first
  task automatic request(input logic [1:0] w);
    int first, skew;
    first = rnd(0, 1);
    skew  = rnd(0, PERIOD_PS);
    free_delay(rnd(1, PERIOD_PS));
    mode[first] = w[first];
    free_delay(skew);
    mode[1 - first] = w[1 - first];
    n_requests++;
  endtask

  // a two-bit change with the bits straddling a rising edge: one bit
  // 100..2000 ps before the edge, the other as far after it
  task automatic straddle(input logic [1:0] w, input int first);
    int lead;
    lead = rnd(100, 2000);
    @(posedge clk);
    free_delay(PERIOD_PS - lead);
    mode[first] = w[first];
    free_delay(2 * lead);
    mode[1 - first] = w[1 - first];
    n_requests++;
  endtask

  // reset asserted now (between clock edges), the reset test at the instant
  // after (every output bit known and at its reset value: en_core, en_byp and
  // busy high, the rest low), a new request under it when change_to >= 0,
  // and the release hold_ps later, between clock edges
  localparam logic [6:0] RESET_OUT = 7'b0000111;
  task automatic reset_pulse(input int hold_ps, input int change_to);
    rst_n = 1'b0;
    n_resets++;
    started = 1'b1;
    #1;                                 // 1 ns: the assertion needs no clock edge
    reset_unknown += count_unknown(d_out);
    for (int i = 0; i < 7; i++) begin
      checks++;
      if (d_out[i] !== RESET_OUT[i]) fail("an output not at its reset value after reset");
    end
    if (change_to >= 0) request(change_to[1:0]);
    free_delay(hold_ps);
    rst_n = 1'b1;
  endtask

  task automatic settle(input int max_clocks);
    int k;
    k = 0;
    do begin
      @(negedge clk);
      k++;
    end while ((r_busy || busy) && k < max_clocks);
    repeat (5) @(negedge clk);
  endtask

  // ---- the checks, on every falling edge of clk
  logic [6:0] p_out;                    // the block's outputs at the last sample
  bit   p_ok = 1'b0;                    // that sample was out of reset
  int   last_end, last_wait, core_on;
  int   len [2], flips [2], flip_at [2];   // per switched slice: [0] slice 2, [1] slice 3

  always @(negedge clk) if (started) begin
    n_clocks++;
    if (n_clocks > MAX_CLOCKS) begin
      $display("ctrl_tb: the run passed its bound of %0d clocks", MAX_CLOCKS);
      $fatal(1);
    end
    reset_unknown += count_unknown(d_out);

    checks++;
    if (d_out !== r_out) fail("outputs differ from the reference");

    checks++;
    if (!(en_s3 === 1'b0 || en_s2 === 1'b1)) fail("slice 3 on without slice 2");
    checks++;
    if (!(en_core === 1'b1 || en_byp === 1'b1)) fail("en_core and en_byp both off");
    checks++;
    if (chg_s2 === 1'b1 && chg_s3 === 1'b1) fail("both slices' chg high");

    if (r_in_reset) begin
      last_end  = n_clocks;             // release: as if the core had just been turned on
      last_wait = W;
      core_on   = n_clocks;
      len   = '{0, 0};
      flips = '{0, 0};
      p_ok = 1'b0;
    end else begin
      if (p_ok) begin : moves
        bit mc, mb;
        bit m [2], rise [2], fall [2];
        logic [1:0] en_now, chg_now, en_was, chg_was;   // bit k: slice k + 2
        en_now  = {en_s3, en_s2};
        chg_now = {chg_s3, chg_s2};
        en_was  = {p_out[5], p_out[6]};
        chg_was = {p_out[3], p_out[4]};
        for (int k = 0; k < 2; k++) begin
          m[k]    = en_now[k] !== en_was[k];
          rise[k] = chg_now[k] === 1'b1 && chg_was[k] === 1'b0;
          fall[k] = chg_now[k] === 1'b0 && chg_was[k] === 1'b1;
        end
        mc = en_core !== p_out[2];
        mb = en_byp !== p_out[1];
        if (mc || mb || rise[0] || rise[1]) begin   // a move starts
          checks++;
          if (int'(mc) + int'(mb) + int'(rise[0]) + int'(rise[1]) > 1) fail("two moves started at once");
          checks++;
          if (n_clocks - last_end < last_wait) fail("a move before the wait after the last move ended");
        end
        if (mc || mb) begin
          checks++;
          if (chg_now !== 2'b00 || m[0] || m[1]) fail("en_core or en_byp moved during a slice's move");
          if (mb && en_byp === 1'b0) begin
            checks++;
            if (n_clocks - core_on < W) fail("en_byp off less than W clocks after en_core on");
          end
          if (mc && en_core === 1'b1) core_on = n_clocks;
          last_end  = n_clocks;
          last_wait = (mc && en_core === 1'b1) ? W : D;
        end
        for (int k = 0; k < 2; k++) begin
          if (rise[k]) begin len[k] = 0; flips[k] = 0; end
          if (m[k]) begin
            checks++;
            if (!(chg_now[k] === 1'b1 && chg_was[k] === 1'b1 && len[k] == A && flips[k] == 0 && !m[1 - k]))
              fail($sformatf("slice %0d's en flipped other than A clocks into its own pulse, alone", k + 2));
            flips[k]++;
            flip_at[k] = n_clocks;
          end
          if (fall[k]) begin
            checks++;
            if (!(flips[k] == 1 && n_clocks - flip_at[k] == B))
              fail($sformatf("chg_s%0d fell other than B clocks after one flip of en_s%0d", k + 2, k + 2));
            last_end  = n_clocks;
            last_wait = D;
          end
        end
      end
      for (int k = 0; k < 2; k++)
        if (chg_now_of(k) === 1'b1) len[k]++;
      p_ok = 1'b1;
    end
    p_out = d_out;
  end

  // ---- stimulus
  initial begin
    int gap, r;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("ctrl_tb: seed %0d, A %0d, B %0d, D %0d, W %0d clocks", seed, A, B, D, W);

    // reset at power-up, asserted between clock edges, the request high
    mode = 2'd0;
    #5;
    reset_pulse(3 * PERIOD_PS + 7000, -1);
    settle(2000);

    // directed: every mode from every settled mode, including bypass in and out
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++) if (a != b) begin
        request(a[1:0]);
        settle(2000);
        request(b[1:0]);
        settle(2000);
      end

    // directed DR24: reset in bypass with bypass still requested, then a
    // reset in bypass with high requested under it, then reset in high
    request(2'd3);
    settle(2000);
    reset_pulse(PERIOD_PS + 5000, -1);
    settle(2000);
    free_delay(rnd(1, PERIOD_PS));
    reset_pulse(2 * PERIOD_PS, 0);
    settle(2000);
    free_delay(rnd(1, PERIOD_PS));
    reset_pulse(3000, -1);              // shorter than a clock
    settle(2000);

    // directed DR20: each two-bit change from a settled mode, the bits
    // straddling a rising edge, both orders
    for (int k = 0; k < 2; k++) begin
      request(2'd1); settle(2000); straddle(2'd2, k); settle(2000);   // mid -> low
      straddle(2'd1, k); settle(2000);                                  // low -> mid
      request(2'd0); settle(2000); straddle(2'd3, k); settle(2000);   // high -> bypass
      straddle(2'd0, k); settle(2000);                                  // bypass -> high
    end

    // random requests
    for (int i = 0; i < N_REQ; i++) begin
      request(rnd(0, 3));
      r = rnd(0, 99);
      if (r < 40)      gap = rnd(1, MOVE);          // during a sequence
      else if (r < 70) gap = rnd(MOVE, 4 * MOVE);   // a few moves later
      else             gap = rnd(500, 900);         // settled
      if (rnd(0, 99) < 3) begin                     // a reset mid-sequence
        free_delay(rnd(1, 2 * MOVE) * PERIOD_PS);
        // some shorter than a clock; half with the request changing under it
        reset_pulse(rnd(1000, 5 * PERIOD_PS), rnd(0, 1) ? rnd(0, 3) : -1);
      end
      repeat (gap) @(negedge clk);
    end
    settle(3000);

    $display("ctrl_tb: %0d clocks, %0d requests (%0d taken), %0d resets, %0d synchronised words lasted one clock",
             n_clocks, n_requests, r_taken, n_resets, r_glitches);
    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
