# The control block: sequences, request filter, reset walk and its bench

`rtl/lna_ctrl.sv` sets the slice enables, the slices' move pulses (chg),
the core enable and the bypass enable from a requested mode (0 high, 1 mid,
2 low, 3 bypass) that comes from another clock domain. Clock 27 MHz
(37.04 ns). Parameters: A = 32 (chg's rise to en's flip, 1.19 us), B = 36
(en's flip to chg's fall, 1.33 us), D = 54 (dwell, 2.0 us), W = 160 (wait
after the core is turned on, 5.93 us). Until the mode-step fix (DR18,
doc/notes/modestep.md, attempt 4) a slice move was one edge of en with a
shunt pulse of P = 3 clocks on chg, and D was 81.

## Sequences

The block makes one move at a time toward the request taken, and after each
move waits: W clocks after en_core on, D clocks after any other move. A
slice's move has three steps: its chg rises, A clocks later its en flips, B
clocks later its chg falls, and the wait D runs from that fall; the core
decodes the three states of (en, chg) so that the slice's M6, M5 and M4 move
one at a time (lna_core). A move is begun on the clock edge where the wait
has ended; the request is read there, so a request taken during a wait
retargets the sequence at the next move, and never cuts a slice's move, a
wait or a pulse short. Priority of the moves:

1. slice 3 off, then slice 2 off (down; into bypass the slices go down to
   low first);
2. into bypass: en_byp on, then en_core off;
3. out of bypass: en_core on (wait W), then en_byp off;
4. slice 2 on, then slice 3 on (up).

So slice 3 is only ever on with slice 2, en_core and en_byp are never both
off, slices move only with the core on and the bypass path off, and en_byp
goes off only W clocks or more after en_core came on. chg_s2 (chg_s3) is
high for A + B clocks around each flip of en_s2 (en_s3), up or down, and at
no other time; the two are never high together (DR18). busy is high while no request has been taken since reset,
while a move is made or its wait runs, and while the position differs from
the request; it falls on the edge where the last wait ends at the requested
mode. Every output is a flip-flop.

Moves from a settled mode, in clocks from the first move's start (which
comes on the fifth rising edge after the word changes at the input: two
synchroniser flops, the filter's two reads, the move); M = A + B + D = 122
clocks a slice move with its dwell: high -> mid: slice 3's chg at 0, en_s3
off at A = 32, chg down at 68, busy until M = 122 (4.5 us); mid -> low
likewise for slice 2; high -> bypass: slice 3 and slice 2 at 0 and M,
en_byp on at 2M, en_core off at 2M + D (busy until 2M + 2D = 352 clocks,
13.0 us); bypass -> high: en_core on at 0, en_byp off at W, slice 2's move
at W + D, slice 3's at W + D + M (slice 3's en at W + D + M + A = 368
clocks = 13.6 us, its chg down at 404 clocks = 15.0 us, busy until 458
clocks = 17.0 us).

## Request: synchroniser and filter (DR20)

Each bit of `mode` passes two flip-flops; the synchronised word is taken as
the request only when it reads the same on two consecutive clocks (the
second flop's word against its word of the clock before). A change of both
bits whose edges straddle a clock edge (01 -> 10 read as 00 or 11 for one
clock) is thereby never taken. After reset, a request is taken only from
samples made since the release (three flags follow the samples down the
chain), so the first request is taken on the fourth edge after the release.

## Reset (DR24)

rst_n is asserted asynchronously and released synchronously: a two-flop
reset synchroniser inside the block clears at once when rst_n falls and
releases on the second rising edge of clk that finds rst_n high; every other
flip-flop is cleared by its output. Reset gives en_core = 1, both slices
off, en_byp = 1, chg low, busy = 1, and a wait of W, as after en_core on:
the core may have been off before the reset. The block then walks to the
request by the normal sequence: en_byp off at W, then the slices up one at
a time with their pulses and dwells. When the request is bypass, en_core
goes off at the end of that wait (W clocks after the release, not D: the
reset is treated as the en_core-on move in every case). An asynchronous
reset in high or mid mode turns the slices off at once, both of them in high
mode: the reset values leave no other choice; the walk after it is one slice
at a time.

## A, B, D and W

- A = 32 clocks = 1.19 us: M4's headers turn off through 101 kohm (about
  0.3 us at tt, more at ss and -20 C) before M5 starts to move; on the way
  up, M6's header (0.12 us) is on well before M5.
- B = 36 clocks = 1.33 us: M5's gate follows its Rb, Rb (C5 + Cg5) = 0.4
  us, to within a few per cent of vb5 before M4 comes on; on the way down
  the weak pull-down has ramped M5 off before M6 goes.
- D = 54 clocks = 2.0 us after chg's fall: the output common mode settled
  within 5 mV 0.2-0.3 us after it (2.74 us from chg's rise at tt, 2.82 us at
  ss_hot, the block driving the schematic core), and the mode-step bench
  holds each move's settling within three quarters of A + B + D (3.39 us);
  D = 27 failed that at tt (2.74 against 2.64 us).
- W = 160 clocks: W x 37.04 ns = 5.93 us, longer than the bias settling row
  (settle, 5 us after a supply ramp), so the core is biased before the
  bypass path opens.

Open point: stage 8 of the architecture asks for high gain within 10 us of
leaving bypass. With these parameters slice 3's en flips 368 clocks
(13.6 us) after en_core on and its move ends at 15.0 us. Meeting 10 us
(270 clocks) with W = 160 needs the two slice moves' A + B + D and A
within 110 clocks, which the slow edges of the mode-step fix do not allow;
stage 8 is not built.

Open point: stage 8 of the architecture (DR22) describes a different bypass
entry and exit, with a bypass CM hold, slice 1 and the termination switched
by the sequence. This block has the ports and sequence of stage 7 (no slice
1 enable, no CM hold, no termination output); DR22's sequence needs those
outputs added.

## The bench

`sh tb/ctrl_tb.sh` (or `make ctrl`, or `signoff sim signoff/dilnac.toml
ctrl_tb`) compiles the block with `tb/ctrl_tb.sv` and `tb/ctrl_ref.sv` by
`iverilog -g2012` and runs it. The reference model is written from the rules
above, not from the RTL: the position is a rung of a ladder (0 bypass,
1 core and bypass on, 2 low, 3 mid, 4 high), and the sequence a procedure
that steps one rung toward the request's rung and waits (W after 0 -> 1, D
otherwise; a step between slice rungs raises the slice's chg, takes the step
A clocks later and drops chg B clocks after that, before the wait),
restarted at each reset release. On every falling edge of clk the bench compares the seven outputs
with the model's and checks the invariants on the block's outputs: slice 3
only with slice 2; en_core or en_byp; never both chg high; one move
starting at a time (en_core or en_byp moving, or a chg rising), each at
least the previous move's wait after that move's end (a slice move ending
at its chg's fall), no chg high under a move of en_core or en_byp, en_byp
off at least W after en_core on; each flip of a slice's en exactly A clocks
into its own chg pulse and the only flip in it; each fall of chg exactly B
clocks after that flip. At each
assertion of reset it checks, 1 ns later (the assertion needs no clock
edge), every output bit known and at its reset value; and from the first reset on it
counts every output bit that reads x or z ($isunknown, bit by bit).

Stimulus (seed 1 by default, `+seed=N`): a reset at power-up; every mode
from every settled mode; reset held in bypass with bypass requested, reset
in bypass with high requested under it, a reset shorter than a clock; each
two-bit change (mid <-> low, high <-> bypass) from a settled mode with its
bits straddling a rising edge, both orders; then 400 random requests, each
word's two bits changing at random times, the second 0 to one clock period
after the first, with gaps of 1 to M clocks (M = A + B + D; a request
during a sequence), M to 4M, or 500 to 900 clocks, and a reset at a random time mid-sequence
after about 3 % of them (some shorter than a clock, half with the request
changing under the reset). Mode changes and reset edges never fall on a
rising edge of clk, so the block and the model sample the same value.

Figures (seed 1, `sh tb/ctrl_tb.sh`): 143,282 clocks, 443 requests, 18
resets, 65 synchronised words that lasted one clock; checks = 575083,
mismatches = 0, reset_unknown = 0 (seeds 2 and 3: 571608 and 534024 checks,
0 mismatches). The planted fault `tests/faults/ctrl_no_filter.patch` (the
filter taken out, the word of the clock before taken every clock) gives
checks = 575529, mismatches = 1560, reset_unknown = 0. With the three-step
slice move, two trial mutations on a scratch copy (en's flip a clock early,
chg's fall a clock late) gave 1548 and 1273 mismatches, and the bench
passes with (A, B, D, W) = (2, 3, 4, 6), (1, 1, 2, 2) and (40, 10, 100, 50)
by `-P`. The mutation figures below are of the block before that change. Trial mutations of the RTL on a scratch copy (dwell one
clock short, pulse one clock long, busy without the wait, slice 3 on at
reset, chg_s2 without its reset, the reset wait D instead of W, the
synchroniser's release bypassed, slice 3 on before slice 2 on the way to
high) were each found
(mismatches 87 to 52,441). The bench also passes with the parameters set to
(D, W, P) = (4, 6, 3), (10, 3, 1), (2, 2, 1) and (200, 100, 5) by `-P`.

Yosys (`read_verilog -sv`, `synth -top lna_ctrl`): 137 cells, of them 29
flip-flops. Mapped to the kit's typical Liberty view (`dfflibmap`, `abc`):
121 cells, 29 sg13g2_dfrbpq_1.

## Failures met

- The bench's invariant "a move at least D clocks after the last" failed
  (67 and 71 failures) in the trials with W < D, though the block matched the
  model: after en_core on the block waits W, not D. Fix: the invariant holds
  each move to the wait of the move before it (W after en_core on or reset,
  D otherwise); with the defaults (W > D) nothing changed.
- Icarus warned "constant selects in always_* processes are not fully
  supported" on `filled[2]` in the filter's always_comb. Fix: `&filled`
  (the flags fill in order, so all set is the same condition).
- The kit's standard cells have no asynchronous-set flip-flop outside the
  scan cell sg13g2_sdfbbp_1. Yosys maps the three outputs that reset to 1
  (en_core, en_byp, busy) to sg13g2_dfrbpq_1 with an inverter before D and
  after Q, so at gate level those outputs come through one inverter after a
  flip-flop: glitch-free, but not the flip-flop's own pin. Not changed in
  the RTL; to be settled in the flow (a flip-flop with an inverted output,
  or the set-reset cell).
