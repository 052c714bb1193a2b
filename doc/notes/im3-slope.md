# twotone: IM3 bent by fifth order at -25 dBm, and runs too long

Symptom: with tones at -35, -30 and -25 dBm a tone, 600 ns runs and a
400 ns window, `signoff sim signoff/dilnac.toml twotone --corner tt --at
f=200e6` printed no IIP3 (2f1-f2 grows 3.306 dB/dB, outside 3 +- 0.3); at
450 MHz the slopes were 3.18 to 3.30 over the five corners (`signoff run
signoff/dilnac.toml`, first cut). One run took 269 s of CPU.

Survey: the bench's netlist as signoff wrote it (run.sp, cells of dd351b7),
run with `ngspice -b run.sp` with the tone runs replaced by
`alterparam pin = P` / `tran 10p 800n 0 10p` for P = -50 ... -25 dBm (600 ns
at the corners, 1.6 us at 48 MHz); IM3 fitted with `rfmeas.twotone` over
sliding windows. IM3 growth between neighbouring levels, dB/dB, lower /
upper sideband, 200-600 ns window with the drift terms below (600-1600 ns at
48 MHz):

| F (tt) | -45..-40 | -40..-35 | -35..-30 | -30..-25 |
|---|---|---|---|---|
| 48 MHz | 3.01 / 3.01 | 3.05 / 3.05 | 3.15 / 3.14 | not run |
| 100 MHz | 3.00 / 3.00 | 3.04 / 3.04 | 3.15 / 3.15 | 3.47 / 3.45 |
| 200 MHz | 3.01 / 3.01 | 3.05 / 3.04 | 3.15 / 3.14 | 3.47 / 3.45 |
| 450 MHz | 3.01 / 3.01 | 3.04 / 3.04 | 3.14 / 3.12 | 3.43 / 3.38 |
| 700 MHz | 3.02 / 3.00 | 3.04 / 3.02 | 3.12 / 3.09 | not run |
| 855 MHz | 2.20 / 2.57 | 3.04 / 2.97 | 3.05 / 3.03 | 3.31 / 3.25 |

At 450 MHz the other corners read 3.26-3.45 from -30 to -25 dBm and
3.03-3.04 from -40 to -35 dBm.

Cause, three parts:
- M5, which sets IIP3, is biased near its g3 null, so the fifth-order term
  shows at -25 dBm (3.4-3.5 dB/dB from -30 to -25 dBm); below -35 dBm the
  cubic rules.
- The floor: at 855 MHz ngspice shortens 2-25 % of the 10 ps steps, and IM3
  at -45 dBm read -95.2 / -95.0 dBc against -99.3 / -97.2 dBc with a 5 ps
  step (steps uniform; same netlist, `tran 5p 300n 0 5p`): a floor near
  -105 dBc. At -40 dBm (-89.4 / -86.7 dBc) the two steps agree within
  0.3 dB. Up to 450 MHz the 10 ps steps stayed uniform and IM3 followed the
  cubic down to -50 dBm (-103 dBc); at 700 MHz (1-7 % of the steps
  shortened) down to -45 dBm.
- Settling: a sine that starts at 0 V leaves each choke a DC current
  V/(wL), which decays with L/R of about 40 ns, and C5-Rb starts with a
  0.3 us tail. Neither is periodic, so both leak into every tone of a window
  of whole periods; IM3 falls 3 dB/dB with the level and the leak only
  1 dB/dB, so lower levels settle later: at 100 MHz, -40 to -30 dBm, a
  200 ns window after 100 ns read slopes 3.55 / 2.49 and IIP3 1.4 dB low.

Fix:
- Levels -40, -35, -30 dBm; iip3_dbm is still the lower sideband at the
  middle level (-35 dBm), the slope check 3 +- 0.3 is unchanged.
  `im3_min_dbc` prints the IM3 nearest the floor (both sidebands at
  -40 dBm).
- The fit takes up the slow settling with a cubic in time across the window
  (`drift = 3` in `two_tone_iip3`, `TWOTONE_DRIFT` in rfmeas.post).
- Window 200 ns (one period of the 5 MHz spacing) after 100 ns when F is a
  multiple of 5 MHz; otherwise (48 MHz) 1 us, the least whole period of
  every product, after 200 ns. Runs of 300 ns (1.2 us), step 10 ps,
  tolerances as before (DR8).

Settling chosen from the survey: against the long run (200-600 ns window,
600-1600 ns at 48 MHz, same fit), the shortest settling after which iip3_dbm and both
slopes stay within 0.1 dB was 80 ns at every F and corner with a 200 ns
window and 160 ns with the 1 us window. With the chosen 100 / 200 ns, the
largest differences were 0.036 dB (ff_cold, 450 MHz) and 0.047 dB (48 MHz).
Without the drift terms the same windows needed 200 ns of settling (IIP3
within 0.09 dB, slopes within 0.07), so the runs would be 400 ns.

Runs with the bench, cells of 33adde6: `signoff sim signoff/dilnac.toml
twotone --corner C --at f=F -j 2` (at tt the same as `make twotone F=F`),
2026-12-23; CPU is ngspice's and the post's, one core:

| corner, F | iip3_dbm | lower / upper, dBm | slope lower / upper | im3_min_dbc | CPU, s |
|---|---|---|---|---|---|
| tt, 48 MHz | 3.32 | 3.51 / 3.32 | 3.149 / 3.131 | -87.7 | 553 |
| tt, 100 MHz | 3.31 | 3.31 / 3.40 | 3.088 / 3.088 | -87.0 | 159 |
| tt, 200 MHz | 2.88 | 2.88 / 3.27 | 3.081 / 3.090 | -86.7 | 161 |
| tt, 450 MHz | 1.61 | 1.61 / 2.19 | 3.065 / 3.078 | -84.6 | 181 |
| tt, 700 MHz | 1.10 | 1.10 / 1.62 | 3.052 / 3.061 | -83.4 | 188 |
| tt, 855 MHz | 1.23 | 1.23 / 1.79 | 3.054 / 3.067 | -83.8 | 198 |
| ss_hot, 450 MHz | -2.26 | -2.26 / -2.15 | 3.071 / 3.075 | -75.9 | 189 |
| ss_cold, 450 MHz | 1.70 | 1.70 / 2.32 | 3.053 / 3.064 | -84.8 | 188 |
| ff_cold, 450 MHz | 4.89 | 4.89 / 6.71 | 3.042 / 3.067 | -93.6 | 187 |
| ff_hot, 450 MHz | 0.36 | 0.36 / 0.76 | 3.066 / 3.075 | -81.7 | 184 |

CPU of one run at tt, 200 MHz, on the cells of dd351b7: 269 s before
(`signoff sim`), 106 s after (the new runs through `ngspice -b run.sp`).
The cells of 33adde6, with M1 and M5 as more instances, cost more a step
(161 s). 48 MHz costs 553 s; the old bench could not measure it at all (its
400 ns window is no whole period of the 1 MHz that 48 and 53 MHz share).

Not run: ff_cold at 855 MHz, where IM3 at -40 dBm would be near -95 dBc,
only about 10 dB above the floor there; `im3_min_dbc` and the slope check
show it if it matters.
