# Input impedance above 50 ohm a half with M1 at L = 0.13 um

Run: ad-hoc core deck, tt, ideal-current replicas for the bias, AC at 100 MHz.

Seen: zin_dm 114 ohm differential (57 a half) at I1 = 1.45 mA with M1
400 um / 0.13 um, where 1/(gm1(1-N_PF)) predicted 100; raising I1 to 1.75 mA
only reached 107, and M1 then left saturation at ss (gp below 0.28 V).

Cause: a common-gate stage's input impedance is 1/gm1 + Z_load/(gm1 r_o1).
The degenerated mirror diode is a larger Z_load (about 250 ohm) and M1's r_o
at 0.13 um is low, so the second term added about 14 ohm a half.

Fix: M1 500 um / 0.2 um (same gm/I, higher r_o): 105 ohm at 1.45 mA and
103 ohm at 1.6 mA differential at tt.
