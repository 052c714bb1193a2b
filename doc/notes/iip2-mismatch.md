# IIP2 under mismatch: the kit's per-instance dL on M1 and M5

Runs: the `iip2_tran` deck (tones 200/250 MHz, -40 and -30 dBm a tone, both
sources) on the nominal tt circuit (no mismatch libraries) with one error
forced at a time, `python3 sens.py VARIANT` on a copy of the cells (a
design-time script, not kept: it patches one instance line and calls
`rfmeas.iip2_tran.compose`); then `signoff sim signoff/dilnac.toml iip2_tran
--corner tt --samples 6`.

Seen, one error at a time, first-cut sizes (IIP2 from the -30 dBm level,
grounded-centre / floating source):

| forced error | IIP2, dBm | instances a half | IIP2 with all alike at 1 sigma |
|---|---|---|---|
| none (the floor of the run) | 83.2 / 83.5 | - | - |
| dL +2 nm on M1p (one instance, 500/0.2 um) | 45.8 / 46.0 | 1 | 42.8 |
| dL +2 nm on one M5 slice (216/0.13 um) | 51.0 / 51.6 | 3 | 43.2 |
| dL +2 nm on one M2 unit | 64.5 / 63.3 | 4 | 55.5 |
| R_L p +1 % | 63.8 / 65.0 | 1 | - |
| C5 p +1 % | 64.4 / 60.7 | 1 | - |
| dL +2 nm on one M3 | 71.2 / 68.7 | 1 | 68 |
| dL +2 nm on one M4 unit | 78.6 / 77.3 | 12 | 64 |
| dL +2 nm on one M6 slice | 97.8 / 93.2 | 3 | 90 |

The last column adds the like errors of both halves in power (an estimate,
20 log of the square root of the instance count). The kit's rppd and MIM
mismatch at these sizes is well under 1 %, so R_L and C5 are minor.

Cause: the kit draws dL (sigma 2 nm) once per instance, whatever its width
or fingers (known traps), and at L = 0.13-0.2 um a 2 nm dL moves an NMOS's
current by 1-2.5 %. M1 drawn as one instance a half moves gm1 of its half
as a whole, so the cancelling of M1's even-order current (gm5 = gm1 N_G)
fails in one half only and that current turns differential; M5's slices
do the same to M5's own second-order current. Together they set IIP2 near
+40 dBm at one sigma, and the worst of 16 draws near +34 dBm. The first
cut's six draws at tt gave +39.4 dBm on the first seed.

The floating source changes little: each term's IIP2 moves by 0.3-3.7 dB
either way, since the dominant terms are differential currents made inside
the core, not the common-mode current through the pins.

Fix, attempt 1: M1 as four instances a half (125/0.2 um, 25 fingers each)
and each M5 slice as four instances (54/0.13 um, 9 fingers), same total
sizes, so each half averages 4 and 12 draws. tt, six draws (`signoff sim
signoff/dilnac.toml iip2_tran --corner tt --samples 6`): IIP2 +47.6 to
+51.4 dBm on five; the sixth drew a nearly balanced circuit (IM2 -100.9 dBc
at -30 dBm, -116.5 dBc at -40 dBm, IIP2 near +71 dBm) whose IM2 slope was
2.56, and the bench refused it. Pin capacitance rose from 2.39 to 2.46 pF
(more drain and source edges), S11 at tt from -10.72 to -10.49 dB.

Between the attempts the bench changed (input-inverted run pairs,
iip2-bench.md), the gp pole was cancelled (gain-droop.md) and the bias
reference was enlarged (bias-mismatch.md); cells added before the core's
devices move every later instance's draw, so a seed is not the same circuit
from one attempt to the next.

Attempt 1 at the five corners, six draws each (`signoff sim
signoff/dilnac.toml iip2_tran --corner ss_hot,ss_cold,ff_cold,ff_hot
--samples 6` and the same at tt): tt 40.2-49.9, ss_hot 29.5-47.0 dBm;
ss_cold and ff_cold lost three of twelve draws to the operating-point
check (cm-source-range.md). One error at a time again (paired bench,
nominal ss_hot against tt): dL on one M1 instance 49.7 against 57.6 dBm,
on one M5 instance 57.9 against 64.9, on one M2 unit 59.7 against 65.8:
every path about 7 dB more sensitive at ss_hot, where M1's Vds - Vdsat is
0.06 V and its even-order current grows as it nears triode.

Attempt 2: M1 as eight instances a half (62.5/0.2 um, 13 fingers), each M5
slice as eight (27/0.13 um, 5 fingers), and the mirror units' degeneration
from 400 to 300 ohm (bypass 0.73 pF), which lifts gp by 40 mV and gives M1
that much more room (one M1 instance's dL at ss_hot: 49.7 -> 52.3 dBm, one
M5 instance's 57.9 -> 60.0). Six draws a corner (`signoff sim
signoff/dilnac.toml iip2_tran --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--samples 6`), worse of the two sources:

| corner | IIP2, dBm, six draws | worst (grounded / floating) |
|---|---|---|
| tt | 43.7 to 49.8 | 43.7 / 44.3 |
| ss_hot | 35.2 to 50.0 | 35.2 / 35.3 |
| ss_cold | 41.0 to 47.3 (five; one draw's operating point fell back to a transient at the bench's tight tolerances, since mended with more op iterations) | 41.0 / 41.7 |
| ff_cold | 44.8 to 53.9 | 45.1 / 44.8 |
| ff_hot | 40.9 to 51.9 | 40.9 / 41.2 |

Every draw meets +35 dBm; ss_hot keeps 0.2 dB. NF rose 0.2-0.3 dB (tt
3.19, ss_hot 3.56 dB).

Attempt 3: degeneration 220 ohm (bypass 25 um). ss_hot, six draws:
37.7-49.2 dBm, but one draw with IIP2 near +50 dBm grew 2.38 dB/dB and was
refused: where its second-order terms nearly cancel, the fourth-order ones
bend the slope between -40 and -30 dBm. NF at tt 3.45 dB (stretch 3.5), and
I6 at ss_cold fell to 0.27 mA, out of its range. Taken back: attempt 2
stands.

Left: the worst of six at ss_hot is 0.2 dB above the row, so the typical
corner's sixteen draws and the next seeds may fall below it; the remaining
terms are M1's and M5's threshold mismatch, which more instances do not
average (only more area does, which costs pin capacitance), and M1's room at
ss_hot. A good draw can still be refused by the slope check (attempt 3).

As the cells stand (attempt 2 with M5's fingers at 6.75 um like its
replica's, the bench at -50 and -40 dBm), `signoff run
signoff/dilnac.toml` in the clean-clone `.ci/run`: 16 draws at tt +41.8 to
+58.6 dBm; six a corner, worst +37.5 (ss_hot), +40.6 (ss_cold), +45.7
(ff_cold), +43.6 dBm (ff_hot, four draws: two refused by the
operating-point check, cm-source-range.md). `make mc SEED=7`: 40 draws at
tt, +37.7 to +70.5 dBm, none refused (doc/mc/tt-seed7.md).

## After M6's current was set by construction

The forced-error sensitivities again, at tt and ss_hot, on the nominal
schematic with the replica bias (doc/notes/m1-room.md, candidate A, the
cells as they are; the transistor two-tone of `iip2_tran` with one error
forced at a time), grounded / floating source, dBm:

| forced error | tt | ss_hot | ss_hot - tt, dB |
|---|---|---|---|
| dL +2 nm on one M1 instance | 67.0 / 66.4 | 59.9 / 59.9 | -7.1 / -6.4 |
| dL +2 nm on one M5 instance | 72.8 / 73.3 | 66.7 / 66.9 | -6.1 / -6.4 |
| dL +2 nm on one M2 unit | 71.3 / 68.2 | 65.3 / 63.9 | -6.0 / -4.3 |
| R_L of the p half +1 % | 59.2 / 62.4 | 58.5 / 61.7 | -0.7 / -0.7 |

Every device path stays 6-7 dB more sensitive at ss_hot than at tt, over
the 3 dB the stage aimed at. M1's room (Vds1 - Vdsat1 = 0.127 V at ss_hot
by PSP's own vsat, doc/headroom.md; the 0.06 V quoted earlier belonged to
the cells of attempt 1, before the 300 ohm degeneration) is not the cause:
0.1 V more of it, ideal or built, buys nothing on any path (m1-room.md).
Taken one at a time on the M1 path, ss_hot's supply costs 3.2 dB, its 85 C
1.8 dB, its resistor corner 1.6 dB and its process 0.5 dB; the paths follow
M4's room (iip2-margin.md); the cancelling's distance from 1 is not the
lever, and the mismatch that sets the worst draws at ss_hot is M1's
(iip2-ss-hot.md). The target stays on signoff/pending
(iip2_sensitivity_ss_hot).

Over mismatch (signoff run of ec4a7de): the transistors give +40.2 to
+61.3 dBm over 16 draws at tt and at least +41.5 dBm over six at ss_hot;
the model's worst of 40 is +35.11 dBm at ss_hot.
