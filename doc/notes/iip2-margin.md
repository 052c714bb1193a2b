# IIP2 with margin at every corner: three attempts on the stretch row

The stretch row iip2_stretch asks the model's worst of 40 mismatch draws to
reach +40 dBm at every corner (a cable tuner's CSO near 14 dB of gain, "CMOS
wide-band LNA based on current amplification for terrestrial and cable
tuners", section "Linearity"); the binding row asks +35 dBm. Before this
stage (signoff run of 1e23fd2): the model's worst +35.10 dBm at ss_hot,
+41.1 (tt), +39.5 (ss_cold), +43.4 (ff_cold), +39.6 dBm (ff_hot), and 13 of
200 draws refused by the operating-point check for M6's current; on
transistors +34.76 dBm at ss_hot draw 3.

## Attempt 1: M6's current by construction

The replica of M5 at M5's own Vds (i6-replica.md). Every draw now runs,
and the draws are other circuits than before (the bias, first in the
netlist, has more instances). `signoff run signoff/dilnac.toml` of ec4a7de,
the model over 40 draws a corner, worse source:

| corner | worst, dBm | draw | draws under +40 dBm | cancel = gm5/(gm1 N_G), nominal | match = gm1 (1 - N_PF) Rs, nominal |
|---|---|---|---|---|---|
| tt | +40.91 | 9 | 0 | 1.064 | 1.026 |
| ss_hot | +35.11 | 33 | 9 | 1.167 | 0.897 |
| ss_cold | +40.35 | 33 | 0 | 1.035 | 1.076 |
| ff_cold | +41.96 | 9 | 0 | 0.981 | 1.183 |
| ff_hot | +39.46 | 9 | 1 | 1.091 | 1.007 |

On transistors (the same run, 6 draws a corner and 16 at tt) every draw
gives at least +40.2 dBm (tt draw 9), ss_hot +41.5 dBm (draw 3): the
transistor target of +38 dBm is met on these draws. The stretch row is
missed at ss_hot and ff_hot.

## Attempt 2: a lower output common mode

The forced-error runs of m1-room.md showed the IIP2 paths follow M4's room
(vdd - cmo less M4's Vsd at saturation; 0.256 V at ss_hot against 0.345 V
at tt), more than M5's. The bias block's vcmref string was tapped one unit
lower (9 of 21 units below the tap instead of 10: 0.43 instead of 0.45 vdd
before loading), so cmo falls by about 50 mV at 1.08 V. Runs on a copy of
the tree with that tap (`make pex`, then `signoff sim signoff/dilnac.toml
iip2 --corner ss_hot`, 40 draws; the bias keeps its instance count, so the
draws are those of attempt 1): worst +36.09 dBm (draw 33, +0.98 dB), 8
draws under +40 dBm; the nine draws under +40 dBm of attempt 1 moved by
-0.4 to +1.4 dB, the 40 by +0.44 dB on average (-2.6 to +4.2). The CM
loop's offset grows as its reference falls: over 40 operating points at
ff_hot (design-time op deck, seeds 1-40) cmo - vcmref reached 18.7 mV,
against the operating-point check's 20 mV (14.4 mV with the tap as it is).
Two units lower (8 of 21): 17 of the 40 draws at ss_hot run, no better than
one unit (draw 9 +36.4 against +38.0, draw 10 +36.1 against +36.5 dBm), and
cmo - vcmref reached 26.4 mV at ff_hot, which the check refuses. Taken
back: a dB at ss_hot does not pay for a CM offset at the check's edge.

## Attempt 3: M1's room and the mirror's degeneration

doc/notes/m1-room.md (forced errors one at a time on the nominal schematic,
tt and ss_hot): 0.1 V more room for M1, ideal or built (a level-shifted
mirror), buys nothing on any path; the mirror's degeneration from 300 to
220 ohm buys +2.5, +1.4 and +3.7 dB on the M1, M5 and M2 paths at ss_hot
(through M4's room, +39 mV), at +0.33 dB of NF at tt (3.48 dB against the
3.5 dB stretch) and +0.35 dB at ss_hot, and would need the core's 26
bypass MIMs 45 % larger. Not taken: on the dominant paths it gives less
than half of the 5 dB the stretch needs at ss_hot, and it spends the NF
stretch row.

## What stays

The stretch row stays on signoff/pending with its best figure, +35.11 dBm
(ss_hot, attempt 1, the cells as they are). Two causes are seen and not
mended: the supply, which alone costs 3.2 dB of ss_hot's gap on the M1
path (m1-room.md), and the output stage's room. The cancelling
gm5/(gm1 N_G) is furthest from 1 at the high-resistor corners (ss_hot
1.17, ff_hot 1.09), but bringing it to 1.07 at ss_hot gains nothing
(iip2-ss-hot.md, attempt 1), so it is not the lever.

## Other draws: `make mc SEED=7 CORNER=ss_hot`

doc/mc/ss_hot-seed7.md (kit seeds 70001-70040, transistors and the model on
each draw): IIP2 on transistors +31.8 to +64.7 dBm, 2 of 40 draws under
+35 dBm (seed 70025 +31.8, the model +32.8; seed 70037 +34.6, the model
+35.4) and 3 under +38 dBm. The sign-off's own draws (seeds 1-40, 1-6,
1-16) all meet +35 dBm, the model's worst being +35.11 dBm; another set of
40 draws at ss_hot does not. The stage's transistor target (every draw at
least +38 dBm) holds on the sign-off's 46 draws and not on these 40. Gain,
S11 and NF of the same draws: 16.73-17.44 dB, -10.98 to -10.19 dB,
3.52-3.64 dB; no draw refused by the operating-point check.
