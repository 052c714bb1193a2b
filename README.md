# dilnac

dilnac is a fully differential 48–860 MHz low-noise amplifier for the RF front
end of a terrestrial and cable digital TV tuner, on IHP SG13G2 with sg13_lv
devices at 1.2 V (1.08–1.32 V, −20 to 85 °C). It amplifies by current: a
common-gate input pair with cross-coupled positive-current-feedback mirrors
sets the 100 Ω differential match without tying gm1 to it, N_G = 3 mirrors
copy its current into rppd loads, and a common-source pair fed through C5
cancels the input device's noise and distortion (gm5 = gm1·N_G). A
constant-gm bias, whose replica of M5 at M5's own drain voltage sets M6's
current I6 = I5 − I4 by construction, and an output common-mode loop
complete it. Its main
figure is IIP2 under mismatch. Every block is on transistors; the core
(the CG pair, the mirrors and the CS pair) is drawn in KLayout, DRC and LVS
clean, and every bench runs at every corner on its extraction, with
estimated wire loads on the nets outside it; the transistor IIP2 is
measured over fixed mismatch draws with a grounded-centre and a floating
source. A behavioural model (`model/`), built at each corner and draw from
block simulations of the same netlist, gives the specification's IIP2 over
40 mismatch draws at every corner and is held against the transistors on
IIP3 (every corner) and IIP2 (the same draws). The datasheet is
`doc/datasheet.md`.

The specification's IIP2 row fails at ss_hot (ss, 1.08 V, 85 °C): on
transistors draw 11 gives +34.51 dBm (row iip2_transistors_ss_hot in the
run under Results) and seed 70025 (`make mc SEED=7 CORNER=ss_hot`)
+29.64 dBm against +35 dBm. `signoff run` finds the row
met only because the model's draws 1-40 read +35.49 dBm at worst, 0.49 dB
over the limit and within the model's own error; the row stands unmet on
`signoff/pending` (doc/notes/iip2-ss-hot.md: M1's mismatch, converted
6 dB more at ss_hot than at tt, and three attempts).

## Block diagram

```
              vdd
   ┌───────────┬─────────────┬───────────────┬──────────────┐
 M2p diode   M3p ──► inn     M4p (3 slices)   M6p (3 slices, gate vctl)
   │ gp       (cascode M3c)  │                │
 M1p (CG, gate vbcg)         ├────────────────┴── outp ──R_L── cmo ──R_L── outn
   │                         │                                 │
 inp ── C5 ── g5p ── M5p (CS, 3 slices) ── vss              C_cm ── vss
  │          │  └─ Rb ── vb5      C_N: g5p ── outn                 │
 choke       │                                                sense ── cmfb ── vctl
(off chip)                     bias: vbcg, vb5, vbp, vcmref (constant gm, start-up)
 (n half mirrored; M3n feeds inp)
```

| block | file | ports |
|---|---|---|
| bias | cells/bias.spice | vdd vss vbcg vb5 vbp vcmref |
| cg_pair | cells/cg_pair.spice | vdd vss inp inn vbcg gp gn |
| ng_mirror | cells/ng_mirror.spice | vdd vss gp gn outp outn cmo en_s2b en_s3b h4g_s2 h4g_s3 |
| cs_pair | cells/cs_pair.spice | vdd vss inp inn outp outn vb5 vctl s5p s5n s6p s6n en_s2b en_s3b h6g_s2 h6g_s3 |
| cmfb | cells/cmfb.spice | vdd vss cmo vcmref vbp vctl |
| lna_core (drawn) | cells/lna_core.spice, layout/lna_core.py | vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n en_s2 en_s3 chg_s2 chg_s3 |
| lna (top) | cells/lna.spice | vdd vss inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 |

`lna_core` is the drawn cell: cg_pair, ng_mirror and cs_pair in one layout,
since the PMOS mirror units of both halves share one common-centroid array.
s5p/s5n and s6p/s6n are the sources of M5 and M6 of each half; `lna` joins
them to the rails through 0 V ammeters, so that the benches read I5 and I6
at the core's ports.

### Gain modes

Three gain modes switch slices 2 and 3 of M4, M5 and M6 together, so that
gm5 = gm1·N_G and I6/I4 hold in each; M1, M2 and M3, and so the match, never
switch:

| mode | en_s2 | en_s3 | slices on, N_G |
|---|---|---|---|
| high | 1 | 1 | 3 |
| mid | 1 | 0 | 2 |
| low | 0 | 0 | 1 |

en_s2 and en_s3 are logic levels at vdd (slice 3 only with slice 2). Every
PMOS unit (M2, M3, each M4 unit, each M6 slice) has the same 300 µm header
between its source resistor and vdd (about 10 Ω), always on for M2, M3 and
slice 1, so N_PF and N_G keep their unit ratios. M5's slices each have their
own C5, Rb and C_N, with their switches at Rb's DC end (vb5 when on, vss
when off), none in the RF path. chg_s2 and chg_s3 mark a slice's move: the
control block raises chg A clocks before it flips en and drops it B clocks
after, and a decoder in lna_core (an inverter, a NOR and a NAND a slice)
turns the three states into one current at a time: (en, chg) = (0, 1) M6's
header on, (1, 1) M5 on through its Rb as well, (1, 0) M4's headers on as
well; down, the same states backwards. The headers' gates come through
rhigh resistors (M4's about 0.3 µs, M6's about 0.12 µs) and M5's gate
through its Rb, on the way down into a weak pull-down, so the CM loop
follows every step; the only current the loop must cut is a slice's M6,
every larger step one it meets by raising I6 (DR18,
doc/notes/modestep.md). With all-static controls (chg low) the decoder
reduces to en and its complement. An off slice is
replaced at the outputs by a dummy load of about its output resistance,
which keeps the gain steps at the ratios of N_G (doc/notes/gain-step-ro.md).
The control block (stage 7, `rtl/lna_ctrl.sv`) drives these four inputs
in the mode-step benches (`modestep` and `ctrlstep`, below; its synthesised
netlist, `make gl`, doc/notes/ctrl-cosim.md); every other bench drives them
from a 1.2 V level through 1 kΩ
(`benches/fixtures.spice`, `modeset`) and takes the mode as the parameter
`mode` (the slices on, 3 when not given: `signoff sim signoff/dilnac.toml ac
--at mode=2`). The operating-point check's ranges for I4, I5 and I6 scale
with the slices on, read from the enables (DR9).

### Control block

`rtl/lna_ctrl.sv` (synthesisable SystemVerilog, 32 flip-flops on the kit's
standard cells at 1.2 V) takes the tuner's requested mode and moves the
core's slices one at a time, each move in three steps with its chg pulse
and a dwell after it, and will enter and leave bypass in a safe order.

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | reference clock, 27 MHz |
| rst_n | in | 1 | reset, asserted low asynchronously, released synchronously |
| mode | in | 2 | requested mode: 0 high, 1 mid, 2 low, 3 bypass; from another clock domain |
| en_s2, en_s3 | out | 1 each | slice enables (high 11, mid 10, low 00) |
| chg_s2, chg_s3 | out | 1 each | that slice's move: high A = 32 clocks before its en flips and B = 36 clocks after (DR18) |
| en_core | out | 1 | core and CM loop on (bypass, stage 8: drives nothing yet) |
| en_byp | out | 1 | bypass path on (stage 8: drives nothing yet) |
| busy | out | 1 | a mode change in progress |

Sequences:
- `mode` passes a two-flop synchroniser a bit, and a request is taken only
  when the synchronised word reads the same on two consecutive clocks, so a
  word whose bits straddle an edge (01 → 10 read as 00 or 11) is never
  taken (DR20).
- One slice a move toward the request (up: slice 2 then 3; down: 3 then 2).
  A move: the slice's chg rises, A = 32 clocks (1.19 µs) later its en
  flips, B = 36 clocks (1.33 µs) later chg falls, then a dwell of D = 54
  clocks (2.0 µs; the output CM settles 0.2-0.3 µs after chg's fall); a
  slice move with its dwell is 122 clocks (4.5 µs). A new request
  retargets the walk at the next move; a move once begun is finished.
- Into bypass: slices down to low, en_byp on, after the dwell en_core off;
  out of bypass: en_core on, W = 160 clocks (5.9 µs, more than the 5 µs
  settle row), en_byp off, then slices up. en_core and en_byp are never both
  off.
- Reset: bias on, both slices off, bypass on; then the normal walk to the
  requested mode (DR24). Every output comes from a flip-flop (three that
  reset to 1 through an inverter after a reset flip-flop in the gate-level
  netlist, the kit having no set flip-flop but its scan cell).

Checks (command benches without corners): `ctrl_tb` (`tb/ctrl_tb.sv`, Icarus,
`make ctrl`): a reference model of the sequence compared clock by clock,
seeded random requests with the two bits up to a clock apart, resets
mid-sequence, the invariants, and every output bit after reset
(`$isunknown`); the planted fault `ctrl_no_filter` (the two-read filter
taken out) must fail it. `ctrl_flow` (`flow/ctrl_flow.sh`, `make flow`):
the kit's stock OpenROAD flow at 27 MHz with the slow and fast Liberty views
and a 5 % derate, routing violations and each corner's worst setup and hold
slack (OpenROAD's STA on the routed design, one corner at a time).

Each device's size and its reason stand beside it in the cell files; design
failures met on the way are in `doc/notes/`, the review findings with their
fixes, tests and results in `doc/design_review.rst`.

## Benches

Plain ngspice decks in `benches/`, run by `signoff sim` or `signoff run` at
each corner, on the extracted core. Each first runs the operating-point check
(`opcheck.inc`, judged by `opcheck.toml`) and prints no figure when it fails;
the check reaches the core only through its ports and named nets (DR14): each
mirror unit's current is the voltage across its source resistor over the
corner's unit rppd (fixture `runit`), I5 and I6 come from the ammeters; then `rfmeas.post`
prints each figure as `name = value`. The fixtures (`fixtures.spice`): the
100 Ω differential source (two 50 Ω, centre at vss, noiseless), a 1 µH choke
with 9.05 kΩ on each input pin, and the PGA's common-source input as load.

| bench | analysis | figures |
|---|---|---|
| `ac` | AC, 48–860 MHz, 301 points; 100 MHz differential and common mode | i6_p_ma, i6_n_ma, i6_i4_p, i6_i4_n: M6's current of each half and its ratio to I4 from the operating point (DR19); gain_min_db, gain_max_db, gain_droop_db, gain_860_db, s11_max_db; zin_dm_ohm (a half) and zin_cm_ohm (a pin) at 100 MHz (DR1); g5_divider_min, g5_divider_860 and pin_cap_860_pf (DR3) |
| `noise` | .noise, 48–860 MHz, 301 points, referred to the differential EMF | nf_avg_db (10·log₁₀ of the mean F, F = 1 + S_in/(4k·290 K·100 Ω)), nf_min_db, nf_max_db; nfc_*: each device group's band-averaged share of F−1 (DR2), nfc_rest, nfc_all |
| `twotone` | transient, tones at F and F + 5 MHz at −40, −35, −30 dBm a tone; a window of whole periods of every product, 200 ns after 100 ns (1 µs after 200 ns when F is no multiple of 5 MHz), slow settling fitted out; a 30 ps step | iip3_dbm (the lower sideband at −35 dBm), iip3_lower_dbm, iip3_upper_dbm, im3_slope_lower, im3_slope_upper, im3_dbc, im3_min_dbc; a slope outside 3 ± 0.3 prints no IIP3 (DR8, doc/notes/im3-slope.md) |
| `zin` | AC, 1 MHz–10 GHz, 60 points a decade, test currents, no source, chokes in | re_min_ohm (the least Re of Z_dm and Z_cm, each pin to vss) and re_min_freq_hz, re_min_dm_ohm, re_min_cm_ohm |
| `cmloop` | AC, 1 kHz–10 GHz, the CM loop broken at the core's port vctl, Tian's method: T = (Tv·Ti − 1)/(Tv + Ti + 2) | phase_margin_deg, ugf_hz, dc_loop_gain_db, gain_margin_db (gain_margin_floor_db when the phase never reaches −180°) |
| `startup` | transient, vdd 0 → the corner's supply in 1 µs, 20 µs from every node at 0 V; again with a 1 ms ramp | settle_us: last exit from ±1 % of final of the bias reference current, the output CM or M5's current of either half, from the ramp's start; the whole 20 µs when a final value of these or of M6's current of either half misses the operating point by more than 1 % (DR4, DR17); final_err_*_pct, each final value against the operating point; settle_slow_us for the 1 ms ramp; power_mw over the last µs, without the PGA load's supply |
| `modes` | the three modes in one run (`alterparam mode`): each mode's operating-point check, AC 48–860 MHz in 4 MHz steps, then AC with the outputs shorted at RF (1 F between them) | per mode (high, mid, low): gain_min, s11_max, pin_cap_860, power; cg_flat (\|ρ\| in dB), cg_cs_phase (its angle) and cancel_860 (−20·log₁₀\|1 − ρ\|), ρ the CG path's short-circuit current over the CS path's at 860 MHz against 100 MHz (DR25), cg_alone_flat, cs_alone_flat; gain_step_hm_db and gain_step_ml_db at the frequency where each strays furthest from 20·log₁₀(3/2) and 20·log₁₀(2) |
| `modestep` | transient, the control block's synthesised netlist in Icarus through d_cosim (27 MHz clock as a sine of vdd peak to peak, rst_n and the mode word through adc_bridges), its four slice controls through dac_bridges and the kit's sg13g2_buf_2 on transistors into the core; after reset the block walks low → mid → high, then mid, low, mid, high are requested 5 µs apart: six moves, each in its chg pulse (A + B = 68 clocks); 37.5 µs, ngspice's own step (2 ns at most, the clock's edges breakpoints); the operating-point check on the transient's first point, the reset state (low mode) | excursion_step1..6_mv and excursion_max_mv: the output CM's largest move in each move's span (from its chg's rise to the next move's or the run's end), moves read from the enables' crossings of vdd/2, each inside its chg pulse; settle_step1..6_us and settle_max_us: until it stays within 5 mV of its value at the span's end (DR18); request_to_mode_req1..4_us and request_to_mode_us: from a request to the end of the block's last move for it (chg's fall); request_to_mode_reset_us: from rst_n's release |
| `ctrlstep` | transient at tt, the control block's whole synthesised netlist on transistors (Yosys write_spice onto the kit's cells' SPICE, about 1,900 transistors), the same buffers, the clock a pulse source with 300 ps edges (a sine stopped the transistor flip-flops' run), reltol 1e-3; one step, the reset walk's low → mid with the mode word at mid, started 3¼ clocks before the move's chg rises from the flip-flops' state in Icarus (.ic, checked to hold and to follow the reference), the move and its dwell, 4.7 µs (DR21) | excursion_step1_mv, settle_step1_us, excursion_max_mv, settle_max_us as modestep's |
| `iip2_tran` | command, one mismatch draw at the run's gain mode (`$SIGNOFF_MODE`, 3 when absent): transistor two-tone at 200/250 MHz (product at 450 MHz) on the full `lna` netlist, −50 and −40 dBm a tone, each level also with the input inverted (the product from the pair's even part), runs of 25 ns at a 30 ps step, window 5–25 ns, grounded-centre and floating 100 Ω source (`srcfloat`) in one ngspice run, so on one draw (DR10, DR11), every analysis started from the draw's own operating point (the model's op deck) | iip2_dbm (the worse source), iip2_grounded_dbm, iip2_floating_dbm, im2_slope_grounded, im2_slope_floating (outside 2 ± 0.2 the run fails), im2_dbc_grounded, im2_dbc_floating; then the model on the same draw (its block simulations' operating point must equal the run's, DR7): iip2_model_dbm, iip2_model_grounded_dbm, iip2_model_floating_dbm, iip2_error_db (the larger over the sources of \|model − transistor\|) |
| `iip2` | command, one mismatch draw at the run's gain mode: the model's block simulations on the full `lna` netlist, then the model at 200/250 MHz, −50 and −40 dBm a tone, both sources | iip2_dbm (the worse source), iip2_grounded_dbm, iip2_floating_dbm, im2 slopes; each half's match = gm1(1−N_PF)Rs and cancel = gm5/(gm1·N_G); err_*_pct, the halves' differences in gm1, N_PF, N_G, gm5 and output conductance; ng_mismatch_pct |
| `model` | command, one corner at the run's gain mode: the block simulations, the model's IIP3 at 450/455 MHz (−40, −35, −30 dBm), the twotone deck's −35 dBm run (`levels=1`, the run the twotone bench's iip3_dbm comes from) and the noise deck on the same netlist | iip3_model_dbm, iip3_tran_dbm, iip3_error_db = \|model − transistor\| (DR12); nf_model_db (the .noise contributions over the model's gain) and nf_bench_db; nfm_*: each device group's share of F − 1 through the model; gain_model_450_db |
| `ctrl_tb` | command, no corners: `tb/ctrl_tb.sh`, Icarus, the control block against its reference model (see Control block) | checks, mismatches, reset_unknown |
| `ctrl_flow` | command, no corners: `flow/ctrl_flow.sh`, the kit's stock OpenROAD flow on `rtl/lna_ctrl.sv` at 27 MHz, slow and fast Liberty, 5 % derate | route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns |
| `core_ac` (signoff/lna_core.toml) | AC at 450 MHz of `lna_core` alone, the top level's typical bias voltages held, an ideal CM loop on vctl | core_gain_450_db (the core's own row) |

## Model

`model/` (numpy), one module a part, with its equations in each docstring:

- `blocks.py`: the block simulations, ngspice decks on the full `lna`
  netlist after `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, in the benches'
  instance order (the same mismatch draw, DR7, DR15), at the run's gain mode
  (`$SIGNOFF_MODE`, a row's `at = {mode = N}`, 3 when absent; `modeset`
  drives the core's controls as in every bench). The model's nodes are
  twelve nets: the pins, the outputs, the mirror gates gp/gn and the gates
  of M5's three slices a half, g5p_s1..s3 and g5n_s1..s3, each behind its
  own C5 (an off slice's too, its gate at 0 V). With them held at their
  operating point, AC at each in turn gives the node admittance matrix;
  the admittance matrix at 200 MHz from S-parameter analyses (`sp`) with
  each node off its operating point (2 mV up for IIP2; 20 mV up and down,
  and each two nodes of a half together, for IIP3) gives how each
  capacitance moves: ngspice's sp takes ten ports at most and its time grows
  as the factorial of them, so these run in three decks of six and seven
  ports (the pins, outputs and mirror gates; each half's CS gates with the
  pin, the outputs and the mirror gate), each moving its own nodes;
  two-node DC sweeps (pin with mirror gate, mirror gate with output, each
  slice's gate with output, the two outputs) give each node's current.
- `halves.py`: each half's currents as fifth-order polynomials in its pin,
  mirror-gate, output and CS-gate voltages (M1's input current, the diode,
  M3's copy into the other pin, the CG output current, the CS output
  current as a sum over the slices, each in its own gate, and each output's
  terms in the other output), the linear
  network and the nonlinear charge; the match gm1(1 − N_PF)Rs = 1 and the
  cancelling gm5 = gm1·N_G are its `match()` and `cancel()`.
- `hb.py`: harmonic balance with the grounded-centre or floating source and
  the chokes; `figures.py`: IIP2 and IIP3 through rfmeas.twotone (the
  benches' code), gain, and the noise factor from `.noise`'s contributions;
  `bench.py`: the command benches `iip2` and `model`; `iip2_tran.py`: the
  command bench `iip2_tran`, the transistor two-tone of `rfmeas/iip2_tran.py`
  and the model on the same draw. The model imports rfmeas; rfmeas never
  imports the model.

Its five attempts against the transistors, and what each missed, are in
`doc/notes/model-iip2.md`. `make model CORNER=...` runs the `model` bench at
a corner and prints its figures and noise contributions.

## Layout

`layout/lna_core.py` draws the core with the kit's PCells (KLayout, library
SG13_dev) and straight wires, `make layout` writes `build/layout/lna_core.gds`
and the picture below; the GDS and the extraction are never committed.

![lna_core layout](doc/lna_core_layout.png)

Bottom to top: the six slices of M5's gate bias, each its Rb (rppd 0.5 ×
37.4 µm, five bends, flat) with its three switches at Rb's DC end (the
pass switch a PMOS in a well of its own), the p
slices the n slices' mirror image, the enables' two inverters between them;
M1± as pairs of instances interdigitated p n n p …, with dummies; M5± as
fours, p n n p …, each four on one slice's gate, with dummies; M6± (three
slices a half, p n n p p n), each with its 300 µm header, M3c±, R_L± (a
matched pair) and the dummy loads of slices 2 and 3; then the PMOS mirror
units M2, M3, M4 of both halves in one common-centroid array of two rows
(the second row is the first turned by 180° with p and n exchanged, its
buses too, each M4 slice centred on the array), a dummy at each end of each row, each unit a
tile with its rppd source resistor beside it, its bypass MIM over it and
its header above the row's buses. Each row has a band of Metal3 buses above
it; Metal4 trunks at the left (p half) and right (n half) join the rows;
C5 (one a slice), C_N and C_cm lie over the lower rows and drop onto their
buses. 104,709 µm², 320 × 327 µm (signoff run of signoff/lna_core.toml).

`make pex` runs `signoff extract` (Magic, a device a finger) and
`layout/merge.py`, which merges the fingers back into the schematic's
instances, in its order and with its names, keeping every capacitance
(build/pex/lna_core.spice, the `extracted` netlist of `lna_core` in both
configurations). So seed k draws the same mismatch on the schematic and on
the extracted core (DR15, tests/test_extracted_draws.py) and the benches'
probes hold on both. `signoff/lna_core.toml` (kind analog) holds the core's
DRC, LVS, the row on the core alone and the planted layout fault (two mirror
units' drains exchanged between the halves, which LVS must refuse).

The kit's KLayout deck, as `signoff run` runs it, measures the wide-line
space rules (M1.e, M1.f and Mn.e, Mn.f: the space beside a line wider than
0.3, 0.39 or 10 µm over a long parallel run) between a metal and that
metal's own wide part, and reported none on the core or on the
planted case `tests/faults/mim_plates_close.patch` (the mirror array's
bypass MIMs 11 µm wide, so that 16 pairs of Metal5 plates 12.2 µm wide
stand 0.4 µm apart, under M5.f's 0.6 µm). Standing in, the test
`tests/test_wide_space.py` runs `tests/wide_space.py` (KLayout, the rule
values read from the kit's rule table) for these rules on Metal1 to Metal5
of the core and on the planted copy, which it must refuse; the row
`drc_wide_space` of `signoff/pending` keeps the deck's gap open. The bypass
MIMs are 10.7 × 45.25 µm, their plates 0.7 µm apart.

## Results

From the clean-clone `.ci/run` of commit 962ede6, 2026-12-25 (empty HOME;
its `signoff run signoff/dilnac.toml` ends SIGNOFF OPEN, every failure on
`signoff/pending`; the run that `doc/datasheet.md` names, from that clone's
folder /work/ci/build/signoff/dilnac): the worst value
over the five corners of the locked limits (tt; ss_hot, ss_cold, ff_cold,
ff_hot with their rppd and MIM corners), high mode unless named, with the
benches' fixtures (100 Ω differential source, 1 µH Q = 30 chokes, a
transistor PGA load):

| row | limit | worst | at | source | status |
|---|---|---|---|---|---|
| gain (48–860 MHz), dB | ≥ 12 | 15.59 | ss_cold | extracted core | met |
| S11 (48–860 MHz), dB | ≤ −8 | −10.09 | ss_hot | extracted core | met |
| band-average NF, dB | ≤ 4.5 | 3.59 | ss_hot | extracted core | met |
| IIP3 (450/455 MHz), dBm | ≥ −10 | −1.91 | ss_hot | extracted core | met |
| IIP2 (200/250 MHz, 40 draws a corner, worse source), dBm | ≥ +35 | +35.49 | ss_hot, draw 11 | model | fails at ss_hot: signoff finds the model's 200 draws met, the transistors miss (the next row; seed 70025 +29.64 dBm in `make mc SEED=7 CORNER=ss_hot`); on signoff/pending |
| IIP2 on transistors at ss_hot, 12 draws (own row), dBm | ≥ +35 | +34.51 | ss_hot, draw 11 | extracted core | unmet, three attempts (doc/notes/iip2-ss-hot.md) |
| IIP2 on transistors, 6 draws a corner, dBm | ≥ +35 | +43.19 | ff_hot, draw 5 | extracted core | met |
| IIP2 on transistors, 16 draws at tt, dBm | ≥ +35 | +39.55 | tt, draw 11 | extracted core | met |
| model IIP2 error, same draws, dB | ≤ 1.5 | 4.26 | ss_hot, draw 6 | model | open: 19 of 30 within 1.5 dB |
| bias settling, µs | ≤ 5 | 4.54 | ss_hot | extracted core | met |
| power at tt, mW | ≤ 40 | 20.7 | tt | extracted core | met |
| least Re(Zin), 1 MHz–10 GHz, Ω | ≥ 0 | 0.70 | ss_hot (1 MHz, choke) | extracted core | met |
| CM loop phase margin, deg | ≥ 45 | 73.6 | ss_cold | extracted core | met |
| model IIP3 error, dB | ≤ 1.5 | 0.98 | ff_cold | model | met (0.78–0.98 dB) |
| NF at tt (stretch), dB | ≤ 3.5 | 3.22 | tt | extracted core | met |
| IIP2 (stretch), dBm | ≥ +40 | +35.49 | ss_hot | model | unmet, three attempts (doc/notes/iip2-margin.md) |
| gain, S11, NF over 6 draws a corner (own rows) | as above | 15.25 / −9.84 / 3.62 | ss_cold / ss_hot / ss_hot | extracted core | met |
| Zin dm / cm at 100 MHz, tt (own rows), Ω | 45–55 / 25–40 | 48.7 / 34.5 | tt | extracted core | met |
| I6 of each half, nominal (own rows), mA | 0.8–1.4 | 0.94 / 1.30 | ss_cold / ff_hot | extracted core | met |
| I6/I4 of each half, nominal (own rows) | ≤ 0.3 | 0.244 | ff_cold | extracted core | met |
| N_G of the halves without mismatch (own row), % | ≤ 1 | 4.4e-6 | tt | model | met |
| S11 in mid / low (own rows), dB | ≤ −8 | −9.72 / −9.23 | ss_hot | extracted core | met |
| gain step high − mid / mid − low (own rows), dB | 2.52–4.52 / 5.02–7.02 | 3.55–3.77 / 6.13–6.27 | five corners | extracted core | met |
| NF in mid (own row) / low (printed), dB | ≤ 4.5 / – | 4.25 / 6.10 | ss_hot | extracted core | met / printed (stretch row against 4.5) |
| CM loop margin in mid / low (own rows), deg | ≥ 45 | 72.4 / 68.8 | ss_cold / ff_cold | extracted core | met |
| IIP3 in mid / low, tt and ss_hot (own rows), dBm | ≥ −10 | +1.09 / +4.68 | ss_hot | extracted core | met |
| IIP2 in mid, 40 draws at tt (own row; stretch +40), dBm | ≥ +35 | +43.47 | tt, draw 26 | model | met, stretch met |
| power high / mid / low at tt (own rows), mW | ≤ 40 | 20.7 / 16.1 / 11.4 | tt | extracted core | met |
| CG path against CS path at 860 MHz, each mode (own rows, DR25) | \|ρ\| −3 to +2.8 dB; phase ±15°; cancelling ≥ 6 dB | 2.40 dB / −11.5° / 8.37 dB | ff_hot / ss_cold / ff_hot | extracted core | met |
| operating-point rules failing in mid / low (own rows, DR9) | 0 | 0 / 0 | five corners | extracted core | met |
| output CM excursion at a mode step, the control block driving (own row, DR18), mV | ≤ 50 | 30.7 | ss_hot (low → mid; tt 29.4) | extracted core | met (320 mV before the three-step move, doc/notes/modestep.md) |
| the same step, the control block's netlist on transistors (stretch), mV | ≤ 50 | 29.5 | tt | extracted core | met |
| control block: checks / mismatches / unknown bits after reset | ≥ 1000 / 0 / 0 | 575083 / 0 / 0 | Icarus | RTL | met |
| control block: routing violations; worst setup / hold slack, slow and fast, ns | 0; ≥ 0 | 0; 8.887 / 0.300 slow, 9.107 / 0.095 fast | OpenROAD | routed block | met |

The planted faults were caught (m3_uncrossed and m4_unit_missing in
schematic and layout, start_up_removed, slow_m5_trim,
slice3_on_slice2_enable: slice 3's M5 switches on slice 2's enable
complement, caught by opcheck_mid, and ctrl_no_filter: the control block
without its two-read filter, caught by ctrl_mismatches, DR20). Records outside CI, each generated by
its make target: `doc/mc/ss_hot-seed7.md` (`make mc SEED=7 CORNER=ss_hot`
on the current core, 2026-12-25: 40 other draws, transistor IIP2 +29.6
to +68.6 dBm, seed 70025 under +35 dBm, the model +30.6 on it; on
signoff/pending); made on the core before the gain-mode switches (not run
again since): `doc/mc/tt-seed7.md` (`make mc SEED=7`, made on the
schematic before the core was drawn), `doc/crossings.md` (`make crossings`)
and `doc/headroom.md` (`make headroom`: M1's room Vds1 − Vdsat1 on the
schematic, 0.127 V at ss_hot to 0.508 V at ff_cold against the 0.1 V
budget).

CI time (DR21): the clean-clone `.ci/run` of aa08bdd (empty HOME, `time`
around it, the machine otherwise idle) took 29 min 56 s on 8 cores and
159.3 CPU-minutes (user 152.2, system 7.1), over the 150 CPU-minutes that a
2-core CI machine with 120 minutes allows (159 CPU-minutes over 2 cores
would be about 80 minutes with both kept busy; not run on 2 cores); on
signoff/pending as ci_cpu_budget. Runs of the same benches vary: b632b3f's
took 169.3 CPU-minutes, 3c15a14's (without the wide-space test, about 8
CPU-seconds) 161.1. The row
iip2_transistors_ss_hot added six transistor draws at ss_hot to the run of
91da20a (157.4 CPU-minutes). On this machine the code of 82c512e,
measured at 132 CPU-minutes before, took 169; the three-step slice move
made ctrlstep's run about half as long again (the move and its dwell, 122
clocks); ngspice's KLU solver in ctrlstep, the two-tone deck and the
model's main and charge decks took about 18 CPU-minutes off. Each cut and
trial with its figures, and the next step (starting values for the
operating point at each corner), is in doc/notes/bench-cpu.md.

## Set-up

Two commands, from a clone (the machine needs ngspice 45 with d_cosim's
Icarus library (ivlng), Icarus Verilog, Yosys, the stock OpenROAD flow under
`FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` and `signoff`; `.ci/run`
installs the Python packages of `requirements.txt`):

    make sim      # the main job: ac and noise at the typical corner
                  # (make sim CORNER=ss VDD=1.08 T=85 for another process, supply, temperature)
    make test     # make pex and make gl, the measurement tests (pytest), then `signoff run`
                  # of signoff/lna_core.toml and signoff/dilnac.toml

Also: `make layout` (the core's GDS and picture), `make pex` (its merged
extraction; `make sim` and `make test` run it first); `make gl` (the control
block's synthesised netlist, the stock flow's synthesis step on
`flow/config.mk`, and its Icarus image, transistor netlist and ctrlstep's
starting state under `build/ctrl/`; `make test` runs it first); `make twotone F=450e6` (two-tone IIP3 at F and F + 5 MHz); `make mc
SEED=7` (iip2_tran, ac and noise over 40 mismatch draws from seed 7 at the
corner CORNER, the table written to `doc/mc/`); `make crossings` (ac,
cmloop and startup at 14 supply, temperature and process crossings beyond
the locked corners, outside CI, written to `doc/crossings.md`); `make model
CORNER=...` (the behavioural model at a corner: its IIP3 against the
transistors', its NF beside the noise bench's and each device group's share);
`make headroom` (M1's room Vds1 − Vdsat1 on the schematic at the five
corners, written to `doc/headroom.md`); `make datasheet
RUN=build/signoff/dilnac` (`doc/datasheet.md` and its plots from a
finished `signoff run`, with curves it simulates at the five corners).

## Sign-off

The project needs `signoff`, the workplace's sign-off command, as a tool, and
KLayout (with the kit's PCells) for the layout:
`signoff run signoff/lna_core.toml` checks the drawn core (DRC, LVS, its
row, the layout fault); `signoff run signoff/dilnac.toml` simulates every
bench at every corner on the extracted core,
holds the figures to the locked specification rows
(`signoff/dilnac.limits.toml`) and plants the faults of `tests/faults/`. Only
a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that
failed is on `signoff/pending`, which CI prints.

## Layout of the repository

- `cells/` the blocks, hand-written SPICE subcircuits
- `layout/` the core's layout script, the picture's script and the merge of its extraction
- `benches/` plain ngspice decks, `fixtures.spice`, the operating-point check (`opcheck.inc`, `opcheck.toml`; `opcheck_save.inc` and `opcheck_start.inc`, generated by `opcheck_start.py`, for the benches whose transient comes first); the control block's views for the mode-step benches (`lna_ctrl_cosim.v`, d_cosim's top; `lna_ctrl_spice.py`, its transistor netlist; `lna_ctrl_state.py`, ctrlstep's starting state)
- `rfmeas/` measurement code: raw files, intercepts, noise factor, operating-point check, each bench's figures (`post.py`), the transistor IIP2 of one draw (`iip2_tran.py`)
- `model/` the behavioural model and its command benches (`iip2`, `model`, `iip2_tran`)
- `tests/` pytest tests of rfmeas and the model, the planted faults (`tests/faults/`)
- `rtl/` the control block (SystemVerilog); `tb/` its self-checking Icarus bench; `flow/` its OpenROAD flow (configuration, constraints, the command bench)
- `signoff/` the sign-off configuration, the locked limits, the pending list
- `doc/` the review table (`doc/design_review.rst`) and the design notes (`doc/notes/`)
