# Gain steps short of their ratios: M5's output resistance (gain modes)

**Symptom.** With the slices switched (high 3, mid 2, low 1 slices on) and
nothing else, the steps fell short of 20 log(3/2) = 3.52 dB and
20 log 2 = 6.02 dB: at tt 2.58 and 5.06 dB at 860 MHz (gain 17.14, 14.56,
9.49 dB), at ff_hot 2.57 and 4.92 dB, the second outside the 1 dB of its
row (`signoff sim signoff/dilnac.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--schematic --samples 0 --at mode=3,2,1`).

**Cause.** The transconductances scale with the slices (gm5 = gm1 N_G in
each mode), but the load does not: M5 at L = 0.13 um has gm/gds of about
12, so its r_o is about 190 ohm a half with three slices on, against
R_L's 75 ohm (rppd 10 x 2.6 um at tt). An off slice takes its r_o away,
R_L || r_o rises (39 to 44 to 52 ohm) and the lower modes keep more gain
than N_G gives: the step mid - low fitted r_o = 187 ohm at tt.

**Fix.** A dummy load for each switchable slice: 2 x 510 ohm (rppd
2 x 3.6 um) between outp and outn through a 40 um NMOS at the middle, on
with the slice's complement, so an off slice leaves a resistor of about its
r_o in its place (ng_mirror). The switch sits at the differential virtual
ground, so its capacitance loads the common mode only. Steps at tt 3.31 and
5.92 dB, at ff_hot 3.47 and 5.94 dB, at ss_cold 3.29 and 5.89 dB
(schematic, the same command).
