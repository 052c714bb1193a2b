# M6's current set by construction: a replica of M5 at M5's own Vds

Runs: operating points of the `lna` netlist with the extracted core at the
five corners, nominal and over 40 mismatch draws (seeds 1-40; a design-time
deck of the benches' instances, op only); the same with the mismatch of all
but one group of devices switched off (instance parameter mm_ok=0), 24 draws
at tt; then `signoff sim signoff/dilnac.toml ac --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 40`, whose table the figures below
quote.

Seen before the change: 13 of 200 model draws and 3 of 30 transistor draws
refused by the operating-point check for M6's current, I6 = I5 - I4, outside
0.3-2 mA (ff_hot above, ss_cold below), and its nominal value spread from
0.66 (ss_cold) to 1.68 mA (ff_hot), I6/I4 0.16 to 0.31
(cm-source-range.md).

Cause: I5 was set by a diode-connected 1/48 replica of M5 (one instance,
13.5/0.13 um) fed from a separate replica of M1. The diode's drain sits at
its Vgs, M5's at the output common mode (0.45 vdd), so at 1.32 V M5 carried
more than 48 times its replica; and the replica's own threshold mismatch
moved vb5, and both halves' I5 with it.

Fix (cells/bias.spice, "vb5"):
- the replica's drain d5r is held at vcmref, the output common mode, by a
  small amplifier (PMOS pair in weak inversion behind matched 0.85 rppd
  dividers, as the CM amplifier's) that drives vb5: the replica and M5 see
  the same Vgs and the same Vds at every corner;
- its feed comes from eight copies of the bias block's M2-like load xpu,
  gates on pu (which copies M1's drain), drains at the output common mode:
  each copies I1/12.5 as M4 copies M2, so I5 tracks I4's own
  channel-length modulation. The first feed, a long-channel mirror of the
  M1 replica's diode, left I4/I1 (2.85-3.04 over the corners, from M4's and
  M2's different Vds) out of I5 and I6/I4 spread 0.19-0.31;
- size: I6 = I5 - I4 takes every error of I5 whole. Groups alone at tt
  (24 draws), with a 1/12 replica (8 instances of one M5 finger): the
  replica's threshold 0.133 mA sigma of I6, the bias reference's unit NMOS
  against M1 0.073 mA, every other group 0.035 mA or less (M1, M5, the feed,
  the PMOS loads, the comparison mirror; the amplifier 0.005 mA, the core's
  mirror units 0.014 mA). The replica went to 1/6 (16 instances, 0.96 mA),
  which the bias and CM amplifier's 2 mA allow.

Nominal figures (design-time op deck; the `ac` bench's i6_p_ma and i6_i4_p
give the same at each corner):

| corner | I6, mA | I6/I4 | I5/I1 | I4/I1 |
|---|---|---|---|---|
| tt | 1.09 | 0.234 | 3.64 | 2.95 |
| ss_hot | 1.01 | 0.226 | 3.52 | 2.87 |
| ss_cold | 0.93 | 0.229 | 3.50 | 2.85 |
| ff_cold | 1.18 | 0.242 | 3.78 | 3.04 |
| ff_hot | 1.29 | 0.240 | 3.76 | 3.03 |

Over 40 draws (design-time op deck): I6 0.65-1.41 mA at tt (sigma
0.152 mA, a quarter of the distance to the range's nearer end is 0.20 mA),
0.49-1.22 (ss_cold), 0.64-1.27 (ss_hot), 0.67-1.55 (ff_cold), 0.86-1.66 mA
(ff_hot); I6/I4 0.11-0.34 at every corner. None outside the operating-point
check's ranges. The I6 of the two halves differ by M6's mismatch alone: the
CM loop sets their mean, and an imbalance of I5 - I4 between the halves
flows through R_L as a differential offset.

Cost: the bias and CM amplifier draw 1.77 mA at tt (0.86 mA before), the
whole LNA 17.2 mA (20.7 mW).

What stays: the bias reference's unit NMOS against M1 (0.073 mA) is the
next term; halving it needs the reference at four times its area and
current again.
