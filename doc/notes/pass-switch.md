# The slices' pass switch at ss_cold: the bias settled in 6.8 us

**Symptom.** The sign-off run after the gain-mode switches went in (on the
extracted core) read settle_us 6.79 us at ss_cold against the 5 us of the
settle row (tt 3.61, ss_hot 4.56, ff_cold 2.98, ff_hot 3.87 us); the last
quantity to settle was M5's current of each half.

**Cause.** Each slice's Rb reaches vb5 through its pass switch xsb, an NMOS
of 2 um with its gate at vdd. vb5 sits at 0.58 V at ss_cold, so the switch
had 0.5 V of gate drive at 1.08 V and -20 C, about its threshold: 0.29 Mohm
(3.9 kohm at tt), against Rb's 116 kohm. M5's gate then followed vb5 with
(Rb + Ron)(C5 + Cg5) = 1.1 us instead of 0.35 us. A 20 um NMOS still had
15 kohm there.

**Fix.** The pass switch is a PMOS of 8 um (two fingers) on the enable's
complement (slice 1's gate on vss): its source sits at vb5, 0.5-0.6 V above
its gate, at every corner: 2.8 kohm at tt, 3.6 kohm at ss_hot, 10 kohm at
ss_cold. settle_us on the schematic (`signoff sim signoff/dilnac.toml
startup --corner ss_cold,tt,ss_hot,ff_hot,ff_cold --schematic --samples 0`):
3.68 (ss_cold), 3.84 (tt), 4.50 (ss_hot), 4.12 (ff_hot), 3.30 us (ff_cold);
with a 4 um PMOS ss_hot read 4.78 us.

The shunt xsh (NMOS 2 um, gate chg) has the same weakness: about 1 kohm at
tt only if its source is near 0 V; at vb5 it is 3.9 kohm at tt, 41 kohm at
ss_hot and 0.29 Mohm at ss_cold. It is left as it is with the mode-step row
open (doc/notes/modestep.md).
