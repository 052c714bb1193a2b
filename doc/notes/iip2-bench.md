# iip2_tran: a balanced draw refused, and the product's start-up

Runs: `signoff sim signoff/dilnac.toml iip2_tran --corner tt --samples 6`
(first form of the bench: one run a level, window 150-170 ns), the same
deck on the nominal circuit (no mismatch libraries) with tmax 5 ps, with
method=trap, with reltol 1e-6 and with reltol 1e-7, vntol 1e-11, abstol
1e-17; the deck with both tones' signs turned round; one draw run from 0 to
170 ns with both signs, its product fitted in windows starting at 40 to
150 ns. Design-time copies of the deck, not kept.

Seen:
- The sixth draw at tt was nearly balanced: IM2 -100.9 dBc at -30 dBm and
  -116.5 dBc at -40 dBm, a slope of 2.56, and the bench refused it. A draw
  that good makes the row fail, since a run without a figure fails.
- The nominal circuit, which has no even-order differential product at all,
  printed one at -113.1 dBc (-30 dBm) and -133.9 dBc (-40 dBm): slope 3.07,
  IIP2 +83 dBm, at every corner. It did not move with tmax 5 ps or with
  trap, moved by 2 dB with the much tighter tolerances, and it changes sign
  when the tones do: it is odd in the drive, a simulator error, not a
  second-order product. At -30 dBm it sits 12 dB under a +71 dBm draw's
  product and bends its slope.
- The fit's drift terms (rfmeas.twotone, drift = 2) keep the slow start-up
  out of the tones, but with one run a level the product still moved by
  2.5 dB between windows at 40 and 150 ns (the chokes' linear start-up).

Fix: each level runs twice, the second time with both tones inverted. Even
orders do not change sign with the drive and odd ones do, so the product is
taken from half the pair's sum and the tones from half its difference
(`two_tone_iip2(..., inverted=...)`, tests/test_iip2_tran.py). What is odd
in the drive, the simulator's error above and the linear start-up of the
chokes and C5, then leaves the product. On the draw run from 0 the paired
product read -77.93 to -77.94 dBc at -30 dBm and its slope 2.053 for every
window from 40 to 150 ns, where the single runs read -80.5 to -78.0 dBc.
The window moved to 40-60 ns (one time constant of the floating source's
common mode, two of the grounded one) and each run to 60 ns, so four runs
of 60 ns a source cost less CPU than the former two of 170 ns. On the six
draws at tt the paired bench (window 80-100 ns) gave the former IIP2
figures within 0.1 dB; on one draw at tt (`signoff sim ... --samples 6`,
sample 3) windows 40-60 and 60-80 ns, at reltol 1e-5 and 1e-4, all gave
45.56 dBm, and the nominal circuit's paired product lies near -220 dBc.
Each draw takes about 90 s of CPU for both sources. This departs from the
plan's window after at least 150 ns, which assumed single runs.

## Levels -50 and -40 dBm, not -40 and -30

Runs: six draws at tt and ss_hot after attempt 2 of iip2-mismatch.md
(`signoff sim signoff/dilnac.toml iip2_tran --corner ss_hot,tt --samples 6`),
`make mc SEED=7` (40 draws at tt), and one refused draw (ss_hot, sample 4)
rerun at -45/-35 and -50/-40 dBm (a copy of its deck with the levels
changed).

Seen: with the pairs the simulator's error was gone, but draws whose
second-order terms nearly cancel (IIP2 above about +55 dBm) still grew
1.75, 2.38 and 2.69 dB/dB between -40 and -30 dBm and were refused; the
refused ss_hot draw grew 1.92 dB/dB from -45 to -35 dBm and 1.98 from -50
to -40 dBm, IIP2 +63.8 dBm both times.

Cause: the fourth-order terms at f1 + f2 (they grow 4 dB/dB) are not
small beside a second-order product that nearly cancels, at -30 dBm a tone.
The plan's premise that the slope is 2 at -40 to -30 dBm holds for the
draws that set the row, not for the best ones; a refused run fails the row
all the same.

Fix: the levels moved 10 dB down, to -50 and -40 dBm a tone; the intercept
is taken at -40 dBm. The paired runs put the floor near -220 dBc, so the
product (about -90 dBc at -50 dBm for a +40 dBm draw) stays far above it,
and the linear network through the same code still shows no product above
-100 dBc (tests/test_iip2_tran.py). This departs from the plan's -40 and
-30 dBm.
