# M6's current (I6 = I5 - I4) leaves its range under mismatch

Runs: `signoff sim signoff/dilnac.toml iip2_tran --corner ss_hot,ss_cold,ff_cold,ff_hot
--samples 6`; operating points only on copies of the cells with the kit's
mismatch libraries (24 draws a corner), with the mismatch of all but one
group of devices switched off (instance parameter mm_ok=0).

Seen: every bench's operating-point check holds M6's current to 0.3-2 mA and
I6/I4 to 0.0625-0.42. Two of six draws at ss_cold refused (I6 0.13 and
0.27 mA), one at ff_cold (I6/I4 0.42). 24 draws at ss_cold: sigma of I6
0.31 mA around 0.52 mA.

Cause: I6 is the small difference of two large currents set by two
separate replicas: I4 = 3 I1 through M1's replica in the bias, I5 = 48 times
the current of a one-instance 1/48 replica of M5 (xm5r) fed from a
one-instance 1/50 replica of M1 (xnout). A 4 % error of I5/I4 moves I6 by
0.25 mA. By group at ss_cold: xnout 0.24 mA, xm5r 0.23 mA, the reference
core 0.09 mA, everything else under 0.03 mA. On top, I6's nominal value
spreads over the corners from 0.51 (ss_cold) to 1.62 mA (ff_hot): M5's drain
sits at the output common mode, 0.45 vdd, while its replica's drain sits at
its Vgs, so at 1.32 V M5 carries more than 48 times its replica.

Attempts:
1. The bias reference scaled to four times its area (bias-mismatch.md):
   I1's sigma fell from 12.6 to 7 %, I6's hardly.
2. xnout as four instances (four times the current, 0.1 mA more), and the
   replica's feed raised 4 % to centre I6 between the range's ends. Nominal
   I6 0.68 (ss_cold) to 1.84 mA (ff_hot), I6/I4 0.17 to 0.35; 24 draws:
   ss_cold 0.23-1.14 mA, ff_hot I6/I4 0.25-0.48, ss_hot 0.56-1.35 mA. Kept.
3. vcmref taken from the replica's gate (vb5), so that M5's drain sits at
   its own Vgs like the replica's: the nominal spread closed to 0.69-1.21 mA
   and 24 draws at ss_cold stayed within 0.66-1.70 mA, but the CM loop's
   amplifier then sees 0.43 V at ff_hot, its input pair leaves saturation
   with vctl near 0.67 V, and cmo missed vcmref by 25 mV (36 mV with M6
   narrowed): the operating point failed at ff_hot. A blend of the two
   references (vcmref = 0.22 vdd + 0.5 vb5) kept the loop but only narrowed
   the spread to 0.50-1.49 mA. Both taken back.

Left open: the replicas' own mismatch (xm5r, 1.75 um^2) still gives I6 a
sigma near 0.25 mA, so a draw at ss_cold or ff_hot can leave the range and
its benches refuse. A fix needs either a replica four times larger (0.3 mA
more bias current, past the 1 mA that bias and CM amplifier may draw) or a
CM amplifier that works with its reference at M5's Vgs.

As the cells stand: M5's fingers at 6.75 um like xm5r's (5.4 um fingers had
lowered I5 by 6 %), and the replica's feed at 26.3/32 of 4 Iref, which puts
the nominal I6 at 0.66 (ss_cold) to 1.67 mA (ff_hot), I6/I4 0.16 to 0.31,
with like margins to both ends. `signoff run signoff/dilnac.toml`: two of
six draws at ff_hot refused (I6 2.10 and 2.25 mA); `make mc SEED=7`: none of
40 at tt. The rows over draws at every corner (iip2_transistors and the own
gain, S11 and NF rows over draws) stay open on signoff/pending.
