# The CG and CS paths at 860 MHz (DR25): the extracted core's phase

**What is judged.** The modes bench shorts the outputs at RF (1 F between
them, open at DC) and takes the CG path's current (the M4 units' source
currents, from their resistors and bypass MIMs) and the CS path's (M5's, at
the ammeters). rho is their ratio at 860 MHz over the same ratio at 100 MHz;
M1's noise, which the two paths carry in opposite sign, stays cancelled at
860 MHz by -20 log |1 - rho|.

**First limits.** A box of |rho| within -5.7 to +3.25 dB and its phase
within 10 degrees, whose corner gives |1 - rho| = 0.5 (6 dB). On the
schematic (`signoff sim signoff/dilnac.toml modes --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic --samples 0`) the phase was -3
to -6 degrees and |rho| 1.6-3.1 dB.

**Symptom.** The first sign-off run on the extracted core (the run of
4c5d2cd with the model merged, build/signoff/dilnac) read a phase of -8.6 to
-11.5 degrees (ss_cold worst, high mode) and |rho| 1.1-2.4 dB: the phase
rows failed at ss_cold and tt, while the cancelling itself was 8.4 (ff_hot)
to 12.9 dB (ff_cold) deep.

**Cause.** The extraction's wiring on the mirror gates gp/gn (the array's
buses) lowers the gp pole, so the CG path lags more than on the schematic,
while its amplitude rises less. A smaller bypass MIM (11 x 33 um) moved the
schematic's amplitude down 0.9 dB and its phase 1.4 degrees further: the two
trade against each other, and no MIM size put both inside the first box at
every corner on the schematic.

**Fix.** The criterion stays (at least 6 dB of M1's noise cancelled at the
band's edge) and is now a row of its own in each mode (cancel_860_*); the
amplitude and phase rows are a box cut at another point of the same
boundary: |rho| from -3 to +2.8 dB and the phase within 15 degrees
(|1 - 1.38 exp(j 15 deg)| = 0.49). No circuit changed for it.
