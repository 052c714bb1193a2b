# The output common mode at a gain step (DR18): the mode-step bench

## The bench

`benches/modestep.sp` walks the core through high -> mid -> low -> mid ->
high, one slice a move: step 1 en_s3 falls, step 2 en_s2 falls, step 3
en_s2 rises, step 4 en_s3 rises. Each enable and each shunt pulse is a level
at vdd through 1 kohm with 1 ns edges, as the control block drives them; the
moving slice's chg pulse lasts 100 ns from the move. The source is at 0 V (no
tone), the PGA load as in the other benches, and the operating-point check
runs first, at high mode. The transient starts from that operating point;
ngspice chooses its step, 2 ns at most (no 10 ps step: no tone, DR21). A
0.5 us lead, then a 3 us dwell after each move: 12.5 us.

`python3 -m rfmeas.post modestep` prints for each step k
`excursion_step<k>_mv`, the largest |vcm - vcm at the move| in the dwell
after it (vcm = (v(outp) + v(outn))/2), and `settle_step<k>_us`, from the
move until vcm stays within 5 mV of its value at the dwell's end; then
`excursion_max_mv` and `settle_max_us`. A step whose vcm still leaves that
band in the dwell's last quarter has not settled: no figure is printed and
the post exits 1 (tests/test_modestep.py). The parameter `shunt` (1 by
default) scales the chg pulses; `--at shunt=0` holds them low.

Rows: `modestep_excursion` (excursion_max_mv at most 50 mV, tt and ss_hot)
and `modestep_settle` (settle_max_us, printed only, for the control block's
dwell D).

## Figures (schematic, 0.5 us lead, 3 us dwells)

    signoff sim signoff/dilnac.toml modestep --corner tt --schematic
    signoff sim signoff/dilnac.toml modestep --corner ss_hot --schematic
    signoff sim signoff/dilnac.toml modestep --corner tt --schematic --at shunt=0
    signoff sim signoff/dilnac.toml modestep --corner ss_hot --schematic --at shunt=0

| step | move | tt mV / us | ss_hot mV / us | tt, no shunt | ss_hot, no shunt |
|---|---|---|---|---|---|
| 1 | high -> mid | 62.0 / 0.030 | 39.0 / 0.031 | 138.0 / 0.113 | 140.5 / 0.147 |
| 2 | mid -> low | 56.3 / 0.032 | 43.4 / 0.017 | 222.0 / 0.133 | 225.2 / 0.175 |
| 3 | low -> mid | 365.9 / 0.281 | 362.1 / 0.954 | 325.8 / 1.286 | 309.0 / 1.662 |
| 4 | mid -> high | 231.6 / 0.287 | 242.2 / 0.772 | 180.3 / 0.899 | 182.7 / 1.310 |
| worst | | **365.9** / 0.287 | **362.1** / 0.954 | 325.8 / 1.286 | 309.0 / 1.662 |

Without the shunt the down-steps pull vcm down (M5's gate lingers on Rb)
and the up-steps hold it about 0.3 V high for about a microsecond, DR18's
failing case. The shunt shortens the up-steps' settling fourfold at tt but
not their peak, and turns the down-steps into a short rise. The row fails
at both corners. One run takes 25-33 CPU-s (6,600 points).

## Cause

Drain currents of the p half at tt (a copy of the deck saving each
device's ids):

- Up-steps (3 and 4). The new slice's headers switch in 2 ns: its M4 gives
  1.37 mA and its M6 0.32 mA at +2 ns. Its M5 gives 0.013 mA at +20 ns,
  0.44 mA at +50 ns and 1.50 mA at +75 ns. The shunt works (the gate follows
  vb5 within about 20 mV), but vb5 itself falls from 0.505 to 0.21 V within
  5 ns: its MIM (about 3 pF) shares its charge with the new slice's gates
  (two C5 of 2.45 pF and their gates, about 5.6 pF, about 2.9 pC to 0.5 V),
  and the replica amplifier restores it at its slew rate (40 uA of tail into
  about 8.6 pF, 4.7 V/us) by +75 ns. The CM loop cuts M6 to zero by +20 ns
  (vctl 1.13 V), about 1 mA a half stays unbalanced and vcm rises to 0.87 V.
  The sag also pulls the slices already on down through their Rb (slice 1's
  gate 0.477 V at +100 ns against 0.505 V), which the loop holds with I6
  until Rb (C5 + Cg5) restores them: the 0.28 us settling and a -16 mV
  undershoot. At ss_hot vb5 falls from 0.528 to 0.24 V and is back only at
  +100 ns, when the pulse ends with the new gate at 0.466 V (88 %); the
  rest comes through Rb, and vcm stays 140-190 mV high for 200 ns (0.95 us
  settling).
- Down-steps (1 and 2). The shunt and the pull-down take the slice's M5 to
  0.125 mA at +3 ns, while its M4 units still give 0.22 mA (0.05 mA at
  +5 ns: each unit's 0.73 pF source bypass holds its source once the header
  opens), and the falling sources kick gp down by 21 mV, so the remaining
  M4 units give 0.22 mA more for about 5 ns: +0.26 mA a half for a few
  nanoseconds, +62 mV at +4 ns.

## Fix (proposed, not in cells/)

The up-steps need the new slice's gate charge from somewhere other than vb5:
during the chg pulse, the switched slices' Rb ends (xsb, xsh) taken to a
second low-impedance copy of vb5 (a replica output or buffer that sources
about 1 mA, with its own hold capacitor), so that neither vb5 nor the slices
already on sag; at ss_hot a pulse of about 200 ns would also let the shunt
finish the gate. The headers' turn-on then has to follow that gate (a few
nanoseconds of the shunt's 2 kohm with 2.8 pF), and their turn-off the gate's
discharge, to about a nanosecond on the down-steps.

Trials on a scratch copy of the schematic at tt (worst steps, mV):

- the headers on their own inverter with a weak pull-down, so they turn on
  slowly: with 0.5u/2u, up-steps 208 and 126; with 0.3u/4u, 172 and 104,
  vcm now 172 mV low at +75 ns as M5 leads. Both
  raise the down-steps to 156 and 188, since xsd, now on a lightly loaded
  inverter, discharges M5's gate before the headers open. Timing alone does
  not reach 50 mV while vb5 sags.
- weakening the shared inverter's NMOS instead: worse (up-steps 550-633),
  since xsd then fights xsb and holds the new gate low.
- a series switch in each M5 slice's drain (200 um, its gate the enable)
  with every slice's gate held at vb5, so a move moves no gate charge: all
  steps settle within 50 ns but swing 147-283 mV, from sub-nanosecond
  mismatch of the drain switches' and the headers' edges.
