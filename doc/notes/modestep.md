# The output common mode at a gain step (DR18): the mode-step bench

The sections down to "Three attempts" describe the core with the Rb shunts
of DR18's first fix, since removed; the fix in cells/ and rtl/ is attempt 4
at the end.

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

## Three attempts at a fix (scratch copies of the deck, not in cells/)

Each attempt was run on a copy of the modestep deck as signoff writes it
(same corners, bench sources and post rule; dwells of 1 us, which at tt give
the same figures as 3 us: 39.6 against 39.2 mV for attempt 2), with the
variant cells substituted. Figures are each step's excursion, signed (+ =
vcm up), steps 1-4 as above; "ideal" means vb5 buffered by a unity-gain
controlled source, a diagnostic only.

A first finding changes the picture of the cause. The output common mode
is not only C_cm: the devices' r_o load it to about 100 ohm a half, so an
imbalance of I4 + I6 - I5 shows at once as about 0.1 V per mA a half, and
the CM loop (about 10 MHz) removes it within about 50 ns: a current of
0.5 mA a half injected into each output in 1 us moved vcm by 2 mV, and
removed in 50 ns by 11 mV. The loop's range is the other limit: it can only
cut I6, 0.37 mA a half in low mode, so at the low -> mid step the new
slice's M4 and M6 must never lead its M5 by more than about 0.3 mA, while
M5 leading is absorbed by a larger I6 (vctl down). A second effect is the
pin: the new gate's charge passes C5 into the pin, whose rise lowers I1 and
raises the other slices' I5 (both pull vcm down), so the faster the gate
moves, the larger a negative kick.

| attempt | tt: steps 1, 2, 3, 4 (mV) | ss_hot: steps 1, 2, 3, 4 (mV) | worst |
|---|---|---|---|
| none (the bench above) | +62.0, +56.3, +366.1, +238.2 | +39.0, -43.4, +362.2, +294.3 | 366 |
| ideal vb5 only | +62.0, +56.3, +284.8, +157.7 | | 285 |
| 1: stiff vb5 | +62.0, +56.3, +304.1, +173.8 | +38.9, -42.7, +299.3, +177.6 | 304 |
| 2: slow up-step | +32.2, +36.6, +39.2, +24.0 | -50.1, -84.3, +121.2, +95.8 | 121 |
| 3: rate resistor | +44.8, +53.2, -34.2, -20.9 | -40.8, -69.8, -74.7, -43.9 | 75 |

1. Stiff vb5 (bias block only): the replica amplifier's tail from 40 to
   160 uA (eight vbp units), its NMOS mirror 12u -> 48u / 4u so its Vgs
   stays, and vb5's MIM from 3 to 10.8 pF (two of 60 x 60 um) so the loop's
   unity gain stays. vb5 then falls to 0.465 V for a few ns instead of
   0.21 V, and the up-steps drop by only 60 mV: with a stiff vb5 the new
   gate still settles through the pass switch and the shunt (about 2 kohm,
   5.6 ns) while the headers switch in 2 ns, and with the ideal vb5 the
   up-steps still read 285 and 158 mV. The stiff vb5 is needed by the next
   two attempts, not enough alone.
2. Slow up-step (attempt 1's bias, core sizes changed): the M4 and M6
   headers of slices 2 and 3 on their own inverter, a starved NMOS
   (0.3u / 2u, about 20 uA into the ten headers' 2.4 pF) and a 60 um PMOS,
   so the headers turn on over about 60 ns and off in about 2 ns; xsd and
   the dummy-load switch stay on the present inverter, its PMOS 2u (a delay
   of the pull-down's turn-on matching the headers' turn-off); xsb 0.5u,
   xsd 0.3u, xsh 2u; the bench's chg pulses of the up-steps a clock (37 ns)
   after en, those of the down-steps with en. At tt the new slice's M5 and
   M4 then rise together from +50 to +100 ns, every step within 40 mV. At
   ss_hot the pass switch and the shunt, NMOS at about 0.55 V of Vgs near
   vb5 with vdd at 1.08 V, leave the new gate at 0.434 V of 0.528 when the
   pulse ends, so M4 overtakes M5, I6 is cut to zero and vcm stays about
   100 mV high from +180 to +400 ns; and the down-steps reverse sign (-50,
   -84 mV): the headers' turn-off and the pull-down's delay, both fixed to a
   nanosecond at tt, do not track to ss_hot.
3. Rate resistor (attempt 2's headers and bias): the new gate's rate set by
   a resistor rather than by a switch: 4 kohm of rppd (0.5u x 7.7u) between
   the shunt and b5, xsb and xsh 4u so that neither limits at ss_hot, and
   xsd moved to the shunt's side of that resistor (0.3u), so the down-step
   discharges the gate without it; the present inverter's PMOS back to 20u.
   The up-steps then keep within -34 mV at tt but lead by -75 mV at ss_hot
   (the starved NMOS slows there more than the resistor); the down-steps
   read +45, +53 mV at tt and -41, -70 mV at ss_hot. Slower header
   turn-offs (the header inverter's PMOS 6u or 3u) halve the corners'
   spread of the down-steps but put them at +78 to +265 mV, and a delayed
   pull-down (present inverter's PMOS 0.3u, 0.5u with xsd 1u) does not
   bring them back (+139 to +271 mV).

The row stays unmet: the best worst-step is 75 mV (attempt 3) over tt and
ss_hot, 39.2 mV at tt alone (attempt 2). What remains is the down-step: the
slice's M5 falls with its gate at once (its current is exponential in the
gate's drop), while M4 and M6 fall only once the header gate passes the
PMOS threshold, and the timing between the two, fixed to a nanosecond by
device sizes at one corner, moves by 1-2 ns to the other, about 100 mV of
excursion; and on the up-step, a header ramp timed by a starved NMOS against
a gate timed by a resistor. A fix wants both edges timed by one mechanism:
for instance the headers' gate line and M5's gate both driven by the same
ramp (a current into a capacitor that the chg pulse starts), or the
switched slice's M5 and headers sequenced by the control block in whole
clocks (M5's gate first on an up-step, last on a down-step, each edge slow
enough for the CM loop), which needs a second control per slice. None of
the three is in cells/; the figures above are the measurement of record.

## Attempt 4, the fix (in cells/ and rtl/): a move in three states

The attempts above time a slice's M4, M5 and M6 against each other by device
sizes, which do not track across corners. The fix times them by the control
block's clock instead, and keeps every edge slow enough for the CM loop,
using only the two controls a slice already has (en, chg):

- The core decodes (en, chg) per slice (lna_core): M6's headers on while en
  or chg (NOR), M5's pass switch on with en, M4's headers on with en and not
  chg (NAND with chg's complement). The block raises chg, flips en A clocks
  later, drops chg B clocks later: a move passes (0,0) -> (0,1) -> (1,1) ->
  (1,0) on the way up and the reverse on the way down. So on the way up M6
  comes first (0.3 mA, within the loop's range to cut), then M5 (the loop
  meets it by raising I6 of the slices on, one more than before), then M4;
  on the way down M4 goes first and M6 last. The loop only ever has to cut
  I6 by a slice's M6, and every larger step is one it meets by raising I6.
- Slow edges: M4's headers through 101 kohm of rhigh (about 0.3 us), M6's
  through 152 kohm (about 0.12 us); M5's gate through its Rb alone (0.4 us)
  on the way up, and on the way down through Rb into a weak pull-down
  (xsd 0.15 um / 10 um, about 1 uA, a ramp of about 0.4 V/us). The Rb
  shunts are removed.
- A = 32 clocks (1.19 us: M4's headers off, even at ss and -20 C), B = 36
  (1.33 us: M5's gate near vb5 before M4 follows), D = 54 (2 us after
  chg's fall; the output common mode settles 0.2-0.3 us after it).

Trials on a scratch copy of the bench (the enables and chg from PWL levels
through 1 kohm, 1 ns edges, a move every 4 us, the schematic; worst step, mV):

| trial | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| A = 110 ns, B = 1.2 us, M4's headers through 200 kohm, M6's direct | 310 (down-step: M5 falls before M4 is off) | | | |
| A = 0.8 us, M4's through 100 kohm, M6's through 400 kohm | 32.0 | 35.7 | | |
| the same, M6's through 150 kohm | 32.0 | 35.7 | | |
| rhigh 101/152 kohm, A = 32, B = 36 clocks | 32.0 | 35.7 | 45.5 | |
| the same, xsd 0.15 um / 10 um | 24.0 | 23.9 | 22.2 | 29.3 |

The remaining 32-45 mV of the fourth row were the down-steps' first 20 ns
after en fell: M5's gate fell from the top of its RC decay through Rb, at
1.5 mV/ns, 27 mS a slice, faster than the loop follows; the weak pull-down
turns that into a ramp. The worst steps now are the up-step's M6 turn-on
(+24 mV at +60-80 ns) and the last move's M4 turn-on (+14-23 mV).

With the control block driving the core (its synthesised netlist through
d_cosim, the kit's buffers; the schematic, before the layout was redrawn):

    signoff sim signoff/dilnac.toml modestep --corner tt --schematic
    signoff sim signoff/dilnac.toml modestep --corner ss_hot --schematic

excursion_max_mv 23.9 at tt and 23.8 at ss_hot, settle_max_us 2.74 and
2.82 (from chg's rise), request_to_mode_us 2.71 (request to the end of the
last move) at both. With D = 27 clocks the post's rule (settled within three
quarters of A + B + D) failed tt's first step at 2.74 us against 2.64 us,
hence D = 54.
