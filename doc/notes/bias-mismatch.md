# bias: the reference's own mismatch moved M1's current by 12.6 %

Runs: the `iip2_tran` bench over six draws at ff_cold and ss_hot
(`signoff sim signoff/dilnac.toml iip2_tran --corner ff_cold,ss_hot
--samples 6`), then operating points only on copies of the cells with the
kit's mismatch libraries (seeds 1 to 24 or 40, tt, ff_hot, ss_cold), with
the mismatch of all but one group of devices switched off (instance
parameter mm_ok=0).

Seen: two of six draws at ff_cold refused by the operating-point check, M2
at 2.09 and 2.11 mA against the 2.08 mA bound (1.6 mA + 30 %), where the
nominal ff_cold circuit runs at 1.72 mA. At tt 24 draws gave M1's current
a sigma of 12.6 % (1.27 to 2.16 mA).

Cause: the beta multiplier's devices were small: the unit NMOS one 10/0.2 um
instance (2 um^2), the PMOS loads 2.24/0.13 um (0.29 um^2), the comparison
mirror 3.75/1 um. Each group alone at tt: unit NMOS 10.1 %, the four PMOS
loads 8.8 %, comparison mirror 5.3 %, K devices 3.4 %, rppd 1.4 %, M1
itself 0.8 %. A 1 % error of the unit's current moves M1's by 2.3 %, the
comparison mirror's by 2.9 %: the loop regulates the ratio of two currents
that change slowly with the current.

Fix: the reference scaled to 1/12.5 of M1 (136 uA a branch, 0.4 mA more in
all): the unit as four separate instances of the old unit, the K side as
four 40 um instances, the PMOS loads 8.96/0.13 um with 1.25 kohm, the
comparison mirror 15/1 um. Sigma at tt fell to 7.0-7.7 % (24 and 40
draws). The source resistor then went from 13.6 to 14 um, 2.5 % more,
which centres the corners' nominal M1 currents: 1.43 (ss_cold), 1.56
(ss_hot), 1.59 (tt), 1.62 (ff_cold), 1.78 mA (ff_hot). 24 draws at ff_hot
gave 1.53 to 2.04 mA, at ss_cold 1.25 to 1.73 mA, inside 1.12 to 2.08 mA.

Left: a sigma of 7 % still moves the input match (gm1 follows the bias) and
leaves little room at ff_hot over 40 draws. Halving it again needs four
times the area and current once more (the bias and CM amplifier together
may draw 1 mA; they draw about 0.8 mA now).
