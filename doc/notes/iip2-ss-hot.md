# IIP2 at ss_hot: under +35 dBm on draws the locked rows do not run on transistors

The specification's IIP2 row (worst of 40 draws at each corner, from the
model) is judged by signoff on draws 1-40 of the model, and on transistors
the locked rows run draws 1-6 at each corner and 1-16 at tt. At ss_hot
(ss, 1.08 V, 85 °C, rppd, MIM and HBT wcs) the model's worst of 40 is
+35.49 dBm (draw 11), 0.49 dB over the limit and under the model's own
error on that draw (1.03 dB).

## Symptom

The bench `iip2_tran`, unchanged, on the extracted core of 8870675, high
mode, both sources, every setting of signoff/dilnac.toml:

| run | draw | transistors, worse source (grounded / floating), dBm | model, dBm |
|---|---|---|---|
| `signoff sim signoff/dilnac.toml iip2_tran --corner ss_hot --samples 12` | 11 | +34.51 (+34.65 / +34.51) | +35.49 |
| the same | 1-10, 12 | +37.07 (draw 7) and up | +37.92 and up |
| `make mc SEED=7 CORNER=ss_hot` (doc/mc/ss_hot-seed7.md) | seed 70025 | +29.64 (+29.72 / +29.64) | +30.57 |
| the same | the other 39 | +35.28 (seed 70004) and up | +36.29 and up |

IM2 slopes 1.96-2.06. The row iip2_transistors_ss_hot (signoff/dilnac.toml:
twelve draws at ss_hot, at least +35 dBm) holds draw 11 and fails with it;
it stays in the configuration.

## What sets the worst draws: M1's mismatch, converted 6 dB more at ss_hot

Runs: the model's `iip2` (model/bench.py, iip2_draw) on the netlist that
signoff composed for seed 70025 (the extracted core, bias and CM amplifier
on the schematic), with the kit's ngspice models copied outside the
repository and the lv MOS mismatch library edited so that an instance
parameter scales its draw: `agauss(nominal, sigma·(mm_ok + 1e-9), 1)`.
With the kit's own switch, mm_ok = 0, an instance takes no random number
and every instance after it gets its neighbour's draw (checked by printing
M1's drawn lengths), so a group's mismatch cannot be switched off alone;
with the scaled sigma every instance still takes its number. Design-time
scripts, not kept. The transistor figures are rfmeas.iip2_tran.measure on
the same netlists.

Seed 70025, model, worse source, dBm, each group's mismatch alone:

| mismatch on | ss_hot | tt (same draw) |
|---|---|---|
| every device (the draw) | +30.57 | +36.76 |
| the core's devices | +31.65 | +38.08 |
| M1 (16 instances) | +34.81 | +40.92 |
| the PMOS mirror units (M2, M3, M4) | +44.39 | +52.09 |
| M5 (48 instances) | +53.37 | +57.86 |
| the core's other devices (M3c, M6, headers, switches) | +61.72 | +56.62 |
| bias, CM amplifier and decoders | +61.20 | +58.69 |
| none (rppd and MIM mismatch, the layout's asymmetry) | +59.65 | +57.63 |

The groups add in amplitude (M1's, the units' and M5's products summed come
within 0.1 dB of the core's figure). M1 sets the draw: its halves' currents
differ by 3.3 % (1.514 and 1.565 mA at ss_hot), the outputs by 8.1 mV at
DC, and the same M1 draw gives 6.1 dB less at ss_hot than at tt.

- The outputs' DC offset is part of it at both corners: an ideal 0.12 mA
  into outp, which brings the offset to 1.6 mV, lifts M1's draw from +34.81
  to +38.42 dBm at ss_hot and from +40.92 to +44.79 dBm at tt.
- Setting each polynomial's second-order terms to zero in both halves (the
  model's halves, M1's draw alone, grounded source): the output's terms
  (M4's copy and the output conductance) are worth 4.4 dB at ss_hot and 1.0
  dB at tt, M1's drain terms 5.6 and 7.6 dB. So at ss_hot the output
  stage's own curvature converts the M1 imbalance where at tt it hardly
  does: M4 has its least room there (doc/notes/m1-room.md).
- The cancelling gm5/(gm1·N_G) is 1.15 at ss_hot for this draw (1.05 at
  tt); bringing it to 1.07 does not help (attempt 1).

## Attempts

Each attempt first on the model over 24 draws at ss_hot (seed 7's twelve
worst on transistors and the sign-off's draws 1-12; worst, and the level
whose amplitude is the draws' rms), then on transistors for draw 11 and
seed 70025. Device changes keep every instance and its order, so each seed
stays the same draw. Attempt 3 runs on transistors only: its ideal sources
would follow the model's DC sweeps, which no RF signal does. The cells as
they are: model worst +30.57, rms level +38.99 dBm.

1. **Cancelling to 1.** M5's fingers and its bias replica's 0.8 times as
   wide (gm5 at the same current down 7 %): cancel 1.151 → 1.071 at ss_hot.
   Model: worst +29.94, rms level +38.23 dBm: no better.
2. **The output stage's room.** The PMOS units' degeneration 300 → 250 Ω
   (rppd 2 × 1.83 µm; the bias block's unit replicas alike), the units 28 →
   36 µm wide (the replicas alike) and vcmref one unit lower (9 of 21 units
   under the tap). Model: worst +34.16, rms level +41.79 dBm. Transistors:
   seed 70025 +33.32, draw 11 +37.85, seed 70025 at tt +39.34 dBm. Its
   cost, nominal, on the same netlist with the bypass MIMs as they are (the
   ac and noise decks): NF at tt 3.22 → 3.37 dB, at ss_hot 3.59 → 3.74 dB;
   least gain 0.3-0.5 dB lower at the five corners; I6/I4 0.275-0.292 (its
   row's limit 0.3; 0.231-0.244 before); I6 at ff_hot 1.37 mA (limit 1.4).
   Seed 70025 stays under +35 dBm.
3. **Each half's M5 bias from its own M1 current.** The slices' pass
   switches of each half on their own bias, vb5 + (ΔI1/I1)/(13 /V), gm5/I5
   being about 13 /V and ΔI1/I1 the half's M2 current against the two
   halves' mean, DC only (ideal sources behind a 1 s filter): an M1
   imbalance then moves that half's I5 with its I4, as the cancelling asks
   of it at RF. Transistors: seed 70025 +32.83 dBm at ss_hot (+38.87 at
   tt), draw 11 +37.65; M1's draw alone (the scaled mismatch library above)
   +39.05 at ss_hot against +41.96 at tt, where without the tracking it
   gives +33.90 against +40.15: the M1 path's corner gap falls from 6.3 to
   2.9 dB. With each part of attempt 2 alone, seed 70025 and draw 11: 250 Ω
   +34.97 and +39.58, 36 µm units +34.09 and +39.35, vcmref lower +34.37
   and +39.05 dBm. With the whole of attempt 2: seed 70025 +37.74 dBm, draw
   11 +42.72, seed 70025 at tt +42.85 dBm; on transistors over the 24 draws
   of the model's screen at ss_hot, worst +37.74 dBm (seed 70025), the next
   +39.92 (seed 70001).

None of the three is a circuit that meets the row: 1 is no lever, 2 alone
leaves seed 70025 at +33.3 dBm and spends the I6/I4 and NF margins, and 3
is ideal. The combination of 2 and 3 clears the 24 draws by 2.7 dB and more
on transistors (not run at the other corners, nor on the other 28 draws of
seed 7's set or 28 of the sign-off's 40); built, it needs per half a copy
of M1's current from the mirror array (a unit on gp) into a replica of M5
with its own loop, vb5 split into two ports, and a replica large enough
that its own mismatch does not set a new I5 imbalance (the replica as it
is, 16 M5 fingers, would give a half's I5 a sigma near 1.5 % by itself),
with the layout, the extraction and the model's block simulations to follow
(a bias that follows M1's DC current also follows the model's DC sweeps of
the pins and mirror gates). It is not built: the IIP2 row stays unmet at
ss_hot on signoff/pending (iip2, dilnac:spec:iip2_transistors_ss_hot) with
the figures above.
