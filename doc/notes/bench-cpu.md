# The mismatch benches' CPU time (DR13)

**Symptom.** The CI run took about 170 CPU-minutes, most of it in four
benches: `iip2_tran` about 117 s a draw over 46 draws, the `iip2` bench
about 12 s a draw over 200 draws, the `model` bench about 26 CPU-minutes
over five corners and `twotone` about 22. The target was well below 150.

**Causes.**
- `iip2_tran` ran each source in its own ngspice process, each transient
  60 ns at a 10 ps step and reltol 1e-5 for a window at 40-60 ns; the
  inverted pairs, which take the start-up and the simulator's odd error out
  of the product (doc/notes/iip2-bench.md), had made the late window and
  the tight step unnecessary.
- The block simulations (model/blocks.py) solved the operating point again
  for every AC run: the charge took eight AC runs at each offset operating
  point (72 for IIP2, 232 for IIP3), and at tt they were 3.9 s of a 7.2 s
  run (ngspice's own CPU times of the sections, tt draw 1).
- The `model` bench ran the whole three-level twotone deck (three 300 ns
  runs) for the transistor IIP3, which comes from the -35 dBm run alone:
  rfmeas.twotone takes each sideband's intercept from the middle power's
  own fit (`iips_dbm` at `mid`), and the other two levels serve the slope
  check only.

**Fixes.**
1. `iip2_tran`: both sources in one ngspice run, the source chosen by the
   run number (`krun` 1-4 grounded, 5-8 floating) and the floating source's
   operating point held against the grounded one's; runs of 40 ns with the
   window at 20-40 ns; a 20 ps step and reltol 1e-4. The model's part is
   that of item 2.
2. Block simulations: Y at F_Q from ngspice's S-parameter analysis (`sp`),
   the eight sweep sources its ports with z0 = 0.1 mohm (a hold's own
   resistance; a port's z0 is in series in every analysis, so it cannot be
   50 ohm, which moved the pins by 100 mV at DC): one operating point for
   all eight columns. The charge's Y agreed with the AC runs' within 2e-6,
   its changes with the offsets within the AC runs' own spread (1.7e-3 of
   the change at the CS gates, the operating points' vntol of 1 uV against
   2 mV moves).
3. `model` bench: the twotone deck takes a parameter `levels` (3: -40, -35,
   -30 dBm, the default and the `twotone` bench; 1: -35 dBm alone), and the
   model bench runs it with `levels=1`; rfmeas.twotone.iip3_one_level shares
   two_tone_iip3's fit and formula, so the figure is the same number. The
   slope check of that IIP3 is the `twotone` bench's, on the same netlist
   at the same corner.

**CPU a draw or a corner** (user + system of the whole command, from
`/usr/bin/time` around `signoff sim` and from the resource use of each
ngspice child; other sessions shared the machine, so single draws vary by
about 20 %):

| bench | before | after | how measured |
|---|---|---|---|
| `iip2_tran`, tt | 107 s a draw | 43 s | `signoff sim signoff/dilnac.toml iip2_tran --corner tt --samples 4 -j 3`: 428 s, then 171 s |
| `iip2_tran`, ss_hot | 166 s a draw | 43 s | the same at ss_hot: 664 s, then 174 s |
| `iip2_tran`, transistor part alone | 100 s a draw (95-109) | 37 s (34-41) | the deck on the 8 draws' stored headers, `-j 2`/`-j 3` |
| of which: window 20-40 ns | | -26 s | 74 s |
| of which: 20 ps step | | -30 s | 44 s |
| of which: reltol 1e-4 | | -7 s | 37 s |
| of which: one process for both sources | | about -1 s | a load and an operating point, 1.3 s for both |
| `iip2`, a run | 12.4 s | 7.1 s | `signoff sim signoff/dilnac.toml iip2 --corner tt,ss_hot --samples 4 -j 2` (8 draws and the 2 runs without mismatch): 124 s, 71 s |
| `iip2` (block simulations and model), tt | 7.5 s a draw | 4.8 s | bench.iip2_draw on the 4 tt draws, `-j 3`, old and new code in turn |
| `iip2`, ss_hot | 14.3 s a draw | 7.0 s | the same on the 4 ss_hot draws |
| `model` bench, a corner | 325 s | 127 s with levels=1, 105 s with the `sp` charge too | `signoff sim signoff/dilnac.toml model --corner tt,ss_hot` (`-j 2`, `-j 1`, `-j 2`): 651 s, 255 s, 213 s |
| `twotone`, a corner | 298 s | 278 s, unchanged | `signoff sim signoff/dilnac.toml twotone --corner tt -j 1`, the deck with `levels`: its post.log the same, digit for digit |

For the four benches that is about 178 CPU-minutes before (46 × 117 s,
200 × 12 s, 5 × 312 s, 22 min) and about 87 after (46 × 43 s,
200 × 7.1 s, 5 × 105 s, 22 min).

**Old against new on the same draws.** Old: the runs of commit 1e23fd2,
`signoff sim signoff/dilnac.toml iip2_tran --corner tt --samples 4 -j 3`,
the same at ss_hot, and `--samples 0` at tt (no mismatch: the floor's
test); new: the same commands after these changes. Draws tt 4 and ss_hot 4
lie above +52 dBm, where the product is a remainder near -100 dBc; the
circuit without mismatch lies at -106/-111 dBc.

gr. = grounded-centre source, fl. = floating; each cell old → new.

| draw | IIP2 gr. | IIP2 fl. | IM2 gr. dBc | IM2 fl. dBc | model gr. | model fl. | error dB | slopes gr./fl. |
|---|---|---|---|---|---|---|---|---|
| tt draw 1 | 43.524 → 43.519 | 44.180 → 44.177 | -83.459 → -83.458 | -84.122 → -84.125 | 43.979 → 43.979 | 44.646 → 44.647 | 0.467 → 0.470 | 2.0063/2.0056 → 2.0059/2.0051 |
| tt draw 2 | 43.492 → 43.477 | 44.119 → 44.106 | -83.395 → -83.382 | -84.023 → -84.012 | 43.808 → 43.808 | 44.483 → 44.483 | 0.364 → 0.378 | 2.0095/2.0094 → 2.0093/2.0092 |
| tt draw 3 | 42.408 → 42.399 | 42.394 → 42.386 | -82.334 → -82.331 | -82.328 → -82.327 | 42.958 → 42.957 | 42.944 → 42.944 | 0.550 → 0.558 | 2.0073/2.0065 → 2.0066/2.0057 |
| tt draw 4 | 57.033 → 57.026 | 52.867 → 52.862 | -96.953 → -96.944 | -92.806 → -92.805 | 55.986 → 55.986 | 54.520 → 54.520 | 1.653 → 1.659 | 2.0079/2.0059 → 2.0080/2.0055 |
| ss_hot draw 1 | 38.070 → 38.064 | 38.538 → 38.532 | -77.993 → -77.991 | -78.468 → -78.467 | 38.728 → 38.729 | 39.209 → 39.210 | 0.672 → 0.678 | 2.0074/2.0067 → 2.0070/2.0061 |
| ss_hot draw 2 | 36.031 → 36.018 | 36.215 → 36.201 | -75.931 → -75.914 | -76.117 → -76.100 | 36.604 → 36.604 | 36.813 → 36.813 | 0.599 → 0.612 | 2.0096/2.0094 → 2.0099/2.0097 |
| ss_hot draw 3 | 34.759 → 34.750 | 34.827 → 34.818 | -74.677 → -74.673 | -74.751 → -74.749 | 35.574 → 35.574 | 35.645 → 35.645 | 0.818 → 0.827 | 2.0079/2.0073 → 2.0074/2.0066 |
| ss_hot draw 4 | 59.029 → 59.011 | 62.889 → 62.854 | -99.219 → -99.208 | -102.874 → -102.865 | 55.792 → 55.793 | 63.195 → 63.196 | 3.236 → 3.218 | 1.9807/2.0013 → 1.9801/1.9986 |
| tt no mismatch | 66.113 → 66.108 | 71.106 → 71.060 | -106.126 → -106.116 | -111.079 → -111.025 | 65.110 → 65.110 | 72.608 → 72.611 | 1.502 → 1.551 | 1.9986/2.0025 → 1.9990/2.0034 |

The largest difference of a printed figure: 0.054 dB, the floating source's product of the circuit without mismatch (-111.08 → -111.03 dBc; its IIP2 +71.11 → +71.06 dBm); on the eight draws 0.035 dB (ss_hot draw 4, floating, +62.89 → +62.85 dBm), the slopes within 0.003; of the derived figures,
iip2_error_db without mismatch moved most (1.502 → 1.551 dB). The model's
figures are those of the `iip2` bench on the same draws (the same
`bench.iip2_draw`); the `iip2` bench's own runs (`signoff sim
signoff/dilnac.toml iip2 --corner tt,ss_hot --samples 4`) printed the
same model figures before, and bench.iip2_draw on the new code gave them
within 0.001 dB. The model bench's IIP3 (`signoff sim signoff/dilnac.toml
model --corner tt,ss_hot`): iip3_model_dbm +2.4294 → +2.4295 dBm at tt and -1.5546 → -1.5545 dBm at ss_hot, iip3_error_db 0.9281 → 0.9283 and 0.7697 → 0.7697 dB. With levels=1, iip3_tran_dbm was
+1.5013 dBm at tt and -2.3243 dBm at ss_hot, twotone.iip3_dbm of the same
corners to the last printed digit, and every other figure of the bench
unchanged.

**Tried and taken back.**
- `iip2_tran` with the window at 20-40 ns and a 20 ps step but reltol kept
  at 1e-5 (44 s a draw, figures within 0.03 dB): kept reltol 1e-4 instead,
  which gave the same agreement (0.035 dB on the eight draws) for 7 s less.
- A port impedance of 50 ohm for `sp`, the analysis's usual one: z0 lies in
  series with each port at DC too (a 1 V port into 1 kohm read 0.952 V), so
  the pins, which carry M1's DC current, would have moved; z0 is the hold's
  0.1 mohm.

**Not tried.**
- Y over the model's whole grid from `sp` as well: one `sp` at one frequency
  took 0.22 s, eight AC runs at one frequency 0.43 s, but the grid's AC runs
  cost little beyond their 16 operating points (1.2 s for 16 runs at tt),
  so little is left to gain there.
- ngspice's option `noopac`, which skips an AC run's operating point: ngspice
  honours it for linear circuits only.
- Fewer DC sweep points (the sweeps are 1.4 s of a tt draw; fewer points
  would lower the fit's order below seventh, which holds the low
  coefficients against the span's curvature, halves.FIT_ORDER).

## The block simulations after the replica bias

The clean-clone `.ci/run` of 67fbdc8 took 218 CPU-minutes (user + system of
the whole run, 32 min 20 s on 8 cores), 117 of them in the `iip2` bench's
205 runs, 34 s a run against 7 s before the bias changed. Cause: from
scratch Newton no longer finds the operating point of the netlist with the
bias's replica loop, and each of the deck's 33 analyses took source
stepping (0.7 s each; gmin stepping and more Newton iterations were slower:
126 s and 39 s for the deck of tt draw 1 against 25 s); and the deck kept
every plot in memory, 578 MB a run, which eight runs at once felt. Fix
(model/blocks.py): the deck's own operating point, found once by an op-only
copy of it, becomes .nodeset lines, and each plot is destroyed once written.
The deck of tt draw 1: 25.3 s and 578 MB -> 5.3 s (and 0.9 s for the op) and
51 MB; its raw files agree but for the holds' currents at their abstol
(1e-11 to 5e-10 A); `signoff sim signoff/dilnac.toml iip2 --corner tt,ss_hot
--samples 3`: every IIP2 figure within 0.007 dB of the signoff run of
ec4a7de on the same draws (15 s on 6 cores for the eight runs).

## The block simulations on the twelve-node model

**Symptom.** With the gain-mode slices the model has twelve nodes
(doc/notes/model-modes.md) and its block simulations took about 21 s of CPU
a draw against 6.9 s before; the `iip2` bench runs them 240 times a
sign-off and `iip2_tran` 40 times.

**Causes** (ngspice's CPU of each deck of tt draw 1, old and new code run at
once on a shared machine):
- The charge decks: three of eight `sp` ports, 13 operating points each, 3.4
  to 5.4 s a deck. sp's own time grows as the factorial of its ports: one
  analysis at F_Q on the same deck took 0.09 s with four ports, 0.10 s with
  six, 0.11 s with seven, 0.24 s with eight and 1.2 to 1.5 s with nine (an
  operating point alone 0.07 to 0.10 s); eleven never return.
- The main deck: every analysis solves its operating point again (10 to 13
  Newton iterations from the nodesets, about 3 ms an iteration); 24 AC runs,
  the DC point at 1 kHz apart from the grid, and eleven DC sweeps at about
  four iterations a point, 2411 iterations in all.
- Each ngspice process costs about 0.65 s to read and expand the netlist
  before its first analysis (ngspice's `rusage`).

**Fixes** (model/blocks.py, model/halves.py):
1. Charge decks of six and seven ports (`port_sets`): the pins, outputs and
   mirror gates; and for each half its three CS gates with the pin (C5),
   both outputs (M5, C_N) and its mirror gate. Each deck moves its own nodes
   alone, so 7 + 8 + 8 operating points in place of 3 x 13; an entry's moves
   are differences within one deck, and what no deck holds (two CS gates, a
   CS gate with the other half's pin or mirror gate) is zero. A test checks
   that every device of cg_pair, ng_mirror and cs_pair, and every free net
   of them (M1's common gate vbcg ties both halves' pins and mirror gates),
   lies within one set.
2. Each node's AC column in one analysis from 0 Hz over the grid (ngspice's
   lin sweep takes 0 Hz and gives the small-signal solution at DC): 12 AC
   runs in place of 24.
3. The CS-gate sweeps take both halves' slice k at once: a VCVS in the holds
   of the n half's CS gates and output, gain 0 except in those sweeps, copies
   the p half's swept source. No device sees a CS gate of one half and a CS
   gate or the output of the other at DC (C_N is a capacitor), so each
   output's terms in its gate are those of its half alone; the model takes
   nothing else from these sweeps. Three sweeps in place of six; the main
   deck's iterations 2255 -> 1821 on tt draw 1.

**CPU** (user + system; a sign-off ran on the machine throughout, load about
9 on 8 cores, so single runs vary by 30 % and more):

| what | before (0eaeacc) | after (dafb129) | how measured |
|---|---|---|---|
| `python3 -m model.bench iip2`, a draw | 23.8, 30.9, 25.6, 29.8, 30.4 s (mean 28.1) | 16.4, 14.7, 17.6, 16.4, 17.7 s (mean 16.6) | `/usr/bin/time` on the whole command with signoff's environment of tt draws 1-4 and the nominal tt run, old and new code at once on each draw |
| tt draw 1, deck by deck | op 0.93, main 10.33, charge 4.56 + 3.90 + 5.99: 25.7 s | op 0.90, main 7.32, charge 1.50 + 1.77 + 2.13: 13.6 s | the decks of the runs above, each with `rusage totiter` |
| Newton iterations, tt draw 1 | main 2411, charge 84 + 81 + 83 | main 1821, charge 45 + 51 + 50 | the same |
| `signoff sim signoff/dilnac.toml iip2 --corner tt --samples 4 -j 2` (9 runs, with the extraction) | 293.3 s | 165.3 s | `/usr/bin/time` |
| the same `--at mode=2` (5 runs) | 171.6 s | 99.7 s | `/usr/bin/time` |
| `signoff sim signoff/dilnac.toml iip2_tran --corner tt --samples 2 -j 2` | 218.7 s | 170.0 s | `/usr/bin/time` |
| model bench's block simulations with the IIP3 moves (tt, no mismatch) | 57.1 s of ngspice | 21.0 s | bench.build with GRID_MODEL, pairs=True, then figures.iip3 |

At the measured ratio (0.59), a draw of 21 s on a quiet machine would take
about 12.4 s: for the 280 model draws of a sign-off about 40 CPU-minutes
less (arithmetic on the table, not a CI run).

**Figures on the same draws** (printed by the commands above, before ->
after; all tt):

| run | IIP2 grounded | IIP2 floating |
|---|---|---|
| no mismatch | 76.1220 -> 76.1223 | 70.8441 -> 70.8447 |
| draw 1 | 50.4854 -> 50.4863 | 51.2003 -> 51.2008 |
| draw 2 | 46.1069 -> 46.1054 | 48.0287 -> 48.0270 |
| draw 3 | 50.3504 -> 50.3526 | 47.4947 -> 47.4955 |
| draw 4 | 52.6000 -> 52.6013 | 50.7277 -> 50.7288 |
| mode 2, no mismatch | 67.1312 -> 67.1370 | 65.0481 -> 65.0525 |
| mode 2, draw 1 | 52.5983 -> 52.5977 | 55.1380 -> 55.1372 |
| mode 2, draw 2 | 52.2609 -> 52.2590 | 55.7986 -> 55.7964 |
| mode 2, draw 3 | 46.8893 -> 46.8911 | 44.7869 -> 44.7877 |
| mode 2, draw 4 | 49.6466 -> 49.6466 | 48.3017 -> 48.3016 |

The largest move is 0.0058 dB (mode 2 without mismatch); the slopes moved
by 0.0002 at most and the half errors (err_*_pct) not in the printed digits.
`iip2_tran`: iip2_model_dbm 50.4854 -> 50.4863 and 46.1069 -> 46.1054,
iip2_error_db 1.5969 -> 1.5978 and 0.3466 -> 0.3480 (the transistors'
figures unchanged). The model's IIP3 at tt without mismatch (the `model`
bench's blocks and harmonic balance) 2.89958 -> 2.89963 dBm.
`python3 -m pytest -q tests/test_model.py tests/test_model_iip2_tran.py
tests/test_model_rl_offset.py tests/test_iip2_tran.py`: 57 passed, 1
xfailed (the listed expected miss).

**Tried and taken back.**
- Two sets of nine ports (the pins, outputs and mirror gates with one
  half's CS gates): figures within 0.0025 dB, but sp took 1.2 to 1.5 s an
  analysis and each charge deck 13 s.
- Two sets of eight, each half's nodes with the other half's pin and output
  (M3 and C_N are the only devices across the halves): with the derivative
  entries no such set holds set to zero on the old runs' data, IIP2 moved by
  up to 0.55 dB (no mismatch) and 0.15 dB (draw 4). M1's common gate vbcg,
  free in sp, couples the two mirror gates: dC(gp, gn)/dv(inp) was
  1.3e-13 F/V against 4.4e-12 F/V at most. With both mirror gates in every
  set the moved figure was 0.0025 dB.
- Ports on the main deck's holds, to run a charge set there without a
  process of its own: its AC columns and DC sweeps changed at the order of
  their own values; not used.
- The pin, mirror-gate and CS-gate sweeps at twice the step (five points):
  figures within 0.005 dB on the old runs' data, but the main deck only
  0.8 s faster (7.9 -> 7.1 s), a point costing about four iterations
  whatever its step, and the fits would drop to fourth order in those axes
  (halves.FIT_ORDER).
- reltol 1e-5 in the main deck: 2255 -> 2168 iterations; `save` of the
  written vectors alone: the same time. Neither kept.

**Not tried.**
- Y over the grid from sp: every pair of the twelve nodes in sets of seven
  ports or fewer takes five decks or more, each about a second to read and
  set up, against the 12 AC runs' 1.5 s.
- The mirror-gate sweeps of both halves at once: the outputs' cross terms,
  which the model takes from the outputs' sweep, would enter the output's
  terms in its own voltage; the pin sweeps cannot (M3 drives the other pin).
- The main deck from the benches' seeds, without blocks_op: a charge
  deck's operating point with the holds closed took 30 iterations from the
  seeds against 10 from the nodesets, so most of a process's second would go
  to iterations, and the other corners' convergence was not checked.
- The CPU at corners other than tt.

**Other corners.** `signoff sim signoff/dilnac.toml iip2 --corner
ss_cold,ff_hot --samples 2 -j 2` on the new code gave every figure (198 s of
CPU for its ten runs); the old code's block simulations and model
(bench.iip2_draw) on the same ten headers and netlists gave IIP2 within
0.0084 dB of them (ff_hot without mismatch, grounded 77.8281 -> 77.8197
dBm; the draws within 0.0036 dB).

## The two-tone deck at a 20 ps step (gain modes)

**Symptom.** With the gain modes' switches (a 300 um header in every PMOS
unit, the slices' switches) the core has 256 instances against 176, and
ngspice's time is mostly the devices' evaluation (4.7 of 5.9 s of one
iip2_tran transient run, `rusage all`). The twotone deck's three levels
took 416 CPU-s a corner (ss_hot, on the extracted core, a loaded machine),
about 40 CPU-minutes over the sign-off's runs.

**Fix.** A 20 ps step and reltol 1e-4 (abstol, vntol and chgtol kept).
The same deck, the same netlist, 10 ps / 1e-5 against 20 ps / 1e-4
(`signoff sim signoff/dilnac.toml twotone --corner tt,ss_hot,ff_hot
--samples 0 --at levels=3`, then the deck with the two lines changed, run
alone and read by `python3 -m rfmeas.post twotone`):

| corner | iip3_dbm, 10 ps | 20 ps | slopes, 10 ps | 20 ps | IM3 at -40 dBm |
|---|---|---|---|---|---|
| tt | +1.9303 | +1.9306 | 3.0579 / 3.0710 | 3.0589 / 3.0703 | -85.5 dBc |
| ss_hot | -1.9104 | -1.9107 | 3.0652 / 3.0702 | 3.0653 / 3.0701 | -76.7 dBc |
| ff_hot | +0.8182 | +0.8197 | 3.0588 / 3.0691 | 3.0651 / 3.0674 | -82.9 dBc |

219 CPU-s a corner against 416 (a 20 ps step with reltol 1e-5 moved
iip3_dbm by 0.010 dB at ss_hot and took 243 s).

## The sign-off over 150 CPU-minutes with the gain modes

**Symptom.** The clean-clone CI runs of e232cd9 and 224013b took 173 and
168 CPU-minutes against 150. A `signoff run signoff/dilnac.toml` with
ngspice wrapped to log each process's CPU (8 jobs, other work on the
machine) gave 140 CPU-minutes of ngspice: `iip2` 64 (245 runs of five decks:
main deck 8-9 s, the op deck 1-4 s, three charge decks about 1.9 s each),
`iip2_tran` 41 (tran deck 45-51 s a draw, the model about 12 s), `twotone`
18, `model` 7, the rest 10.

**Causes.**
- Each of the `iip2_tran` deck's ten operating points (op, the floating
  source's op, eight transients after their `reset`) starts from the
  benches' few starting values: at tt Newton failed its 1000 iterations,
  ngspice's dynamic and true gmin stepping failed, and source stepping took
  it: 8.8 s and 5558 iterations for one operating point (tt draw 1), about
  half of that deck's CPU at tt; at ff dynamic gmin stepping took 2.6-4 s.
- The transients ran 40 ns for a window at 20-40 ns, at a 20 ps step.
- The two-tone bench's three 300 ns levels at a 20 ps step.

**Fixes** (figures on the same netlists and draws, old against new):
1. `iip2_tran` (model/iip2_tran.py): the model's op deck of the draw
   (blocks.own_operating_point) runs first; its nodesets of the lna
   netlist's nets (blocks.lna_nodesets) start the tran deck's ten analyses,
   and the block simulations take the same operating point. No stepping in
   the tran decks of tt draw 1, ss_cold draw 1 and 6, ff_hot draw 1.
2. `iip2_tran` window 5-25 ns (runs of 25 ns): on tt draws 1, 2 and ss_hot
   draws 1, 2, IIP2 within 0.004 dB of the window at 20-40 ns, slopes within
   0.0001 (a window from 2 ns moved them by 0.02 dB).
3. `iip2_tran` at a 30 ps step: the same four draws within 0.017 dB, slopes
   within 0.003, 77 % of the CPU; the linear network's product floor
   (tests/test_iip2_tran.py) stays below -100 dBc. 40 ps moved IIP2 by
   0.04 dB.
4. `twotone` at a 30 ps step: iip3_dbm +1.93061 -> +1.93055 dBm at tt and
   -1.9107 -> -1.9110 dBm at ss_hot, slopes within 0.0008, 70 % of the CPU.
   40 ps gave the transistors' figures within 0.0006 dB but 0.051 dB off a
   memoryless cubic's textbook IIP3 in the bench's own test
   (tests/test_twotone_bench.py holds 0.05 dB; 30 ps 0.027, 20 ps 0.010).

5. `iip2_tran`: eight runs after two resets in place of nine. A `reset`
   expands the netlist again (0.46 s; with its alterparam about 0.75 s);
   only the source's kind is a topology, so the centre-open source's runs
   come first on the circuit its operating point loaded, then the grounded
   one's after one alterparam and reset, and each run's level and sign is
   an `alter` of the tones' amplitude. tt draw 1: IIP2 +48.91559 /
   +49.51769 dBm against +48.91559 / +49.51767 with nine resets.

A whole `iip2_tran` draw (transistors and model, six draws at once,
before item 5):
40-46 CPU-s against 57-63 s before (tt, ss_hot, ss_cold, ff_cold, ff_hot
draws of the run above); figures within 0.02 dB of that run's.

**Tried and taken back.** The project's ngspice options with 100 Newton
iterations and no gmin stepping (`itl1=100 gminsteps=0`) for every bench:
the operating point at tt went from 6.4 s to 1.3 s a run (240 op-only runs
at five corners and three modes all converged), but the sign-off run with
it lost five ss_cold runs to the transient fallback (zin without mismatch,
ac and noise of draw 2, iip2_tran draw 6), where Newton's long first try
had converged before. The options stay `itl1=1000` with ngspice's own gmin
stepping.

**The clean-clone CI run of 82c512e** (`.ci/run` with an empty HOME, ngspice
wrapped to log each process's CPU, 8 jobs): 21 min 26 s on 8 cores, 132
CPU-minutes in all (user 126.8, system 5.4), the items 1-5 above and the
control block's benches in. ngspice's CPU by bench, minutes: `iip2` 50.8,
`iip2_tran` 24.4 (41 before), `twotone` 13.8, `model` 5.7, `ac` 5.0,
`ctrlstep` 4.8, `noise` 3.1, `modestep` 2.4, `cmloop` 2.0, `modes` 1.4,
`startup` 1.2, `zin` 0.4, the faults' reruns 5.2; the control block's flow
85 CPU-s (its own log, build/flow/flow.time).

## The three-step slice move and a slower machine: ngspice's KLU solver where it pays

**Symptom.** The clean-clone CI run of 4c3ba2f (the three-step slice move,
DR18) took 176 CPU-minutes (user 169.6, system 6.3; 34 min 15 s on 8
cores) against 150. The same code as 82c512e (the run of 4c0531f, docs
only since) took 169 CPU-minutes on this machine against 132 in the run of
82c512e, with other work running beside it; so most of the rise is the
machine's. Eight copies of one deck at once cost 10 % more CPU each than two
(27.3 against 24.8 s), so the parallel jobs explain little of it. Of the
rest, ctrlstep went from about 6 to 12 CPU-minutes (the move and its
dwell, 122 clocks, against 81 before) and modestep from 3.3 to 3.9 (wall
time of the runs' folders, the runs of 4c0531f and 4c3ba2f).

**Trials** (single decks copied from the run of 4c3ba2f, user CPU seconds,
ngspice's default solver against `.option klu`):

| deck | default | klu |
|---|---|---|
| ctrlstep, first 0.4 us | 204.4 | 68.7 |
| the model's blocks.sp (iip2, tt draw 1) | 7.1 | 5.7 |
| blocks_q0.sp | 1.23 | 1.01 |
| twotone, tt | 155.8 | 141.6 |
| zin, tt | 22.5 | 14.3 |
| iip2_tran's transistor deck, tt draw 1 | 24.8 | 24.5 |
| ac, tt | 8.1 | 19.3 |
| noise, tt | 4.9 | 6.2 |
| cmloop, tt | 10.3 | 19.1 |

The model's IIP2 with klu in its block decks, `signoff sim
signoff/dilnac.toml iip2 --corner tt --samples 2`: within 0.001 dB of the
default solver's (the DC sweeps' currents differ at the pA level, at the
decks' abstol); ngspice's CPU in that command 57 against 70.5 s.

**Tried and taken back.** klu in the [spice] options of every bench (the
clean-clone run of 30d5cee): the start-up bench's transient at ff_hot had
taken 28 CPU-minutes, and four more start-up runs 10-25 minutes each, when
the run was stopped; the AC and CM-loop decks also ran slower (above).
`itl1=100` (gmin stepping kept) on single decks: ac at tt 7.9 -> 3.4 s, but
ac at ss_cold 2.7 -> 6.5 s and a ss_cold draw 9.4 -> 16.1 s; not taken.

**Taken.** klu in ctrlstep, the two-tone deck and the model's block decks
only. The clean-clone CI run of 7a905d3: 158.5 CPU-minutes (user 151.5,
system 7.1; 29 min 11 s on 8 cores); the benches' folders' wall time,
minutes, against the run of 4c3ba2f: iip2 70.3 -> 60.0, iip2_tran 29.7 ->
27.9, twotone 19.6 -> 17.3, ctrlstep 12.0 -> 8.7. That run failed one draw:
the model's blocks_op.sp at ss_cold draw 21 found no operating point with
klu (Newton without gmin stepping, from the benches' few starting values);
klu is now in the decks that start from that operating point's nodesets
only (the main and charge decks), and `signoff sim signoff/dilnac.toml iip2
--corner ss_cold --samples 21` then gave every draw its figure.

**Next, not built: full starting values.** The benches' nodeset.inc seeds
six nets. Seeding every net of the lna netlist at the typical corner's
operating point (as fractions of vdd, 358 nets, from the model's
blocks_op.sp at tt) on single decks of the run of 4c3ba2f, user CPU
seconds, six starting values against all:

| deck | six | all |
|---|---|---|
| ac, tt | 10.6 | 1.3 |
| noise, tt draw 1 | 14.2 | 1.4 |
| cmloop, tt | 14.5 | 1.6 |
| ac, ff_cold | 10.1 | 1.3 |
| ac, ff_hot | 6.5 | 1.4 |
| ac, ss_hot | 1.5 | 1.0 |
| ac, ss_hot draw 1 | 1.4 | 1.8 |
| ac, ss_cold | 2.0 | 24.3 |
| ac, ss_cold draw 3 | 10.5 | 12.6 |

The typical corner's values slow ss_cold's operating point tenfold; a set a
corner (the deck cannot choose by corner: only vdd is a parameter, and
ss_hot and ss_cold share it) or a set that holds at every corner is the
next step for the CPU budget (signoff/pending, ci_cpu_budget).
