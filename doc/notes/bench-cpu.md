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
