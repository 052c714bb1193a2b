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
