# bias: constant gm lost to drain-voltage mismatch

**Symptom.** First cut of `cells/bias.spice` was the textbook beta multiplier: the unit NMOS (the M1 replica) diode-connected, the K = 4 side under a PMOS diode, vbcg from a diode replica. A W=400u M1 on vbcg under its PMOS diode load gave gm1*R/40 = 0.80 (ss_cold) to 1.67 (ff_hot). At tt, a supply change of +-10 % moved gm1 by +-15 %.

**Cause.** At L = 0.13 um, gds/Id of the unit device is about 1.2 /V. The K-side drain sits at vdd - Vsg(PMOS), while the unit's drain sits at Vgs. The gap between them swings by about 0.3 V with supply and corner, so K effectively changes by tens of percent, and Iref changes with it (dI/I ~ dK/K at K = 4). M1's own drain also follows vdd, but the diode replica does not.

**Fix.** Put both the unit and the K devices under 1/40 replicas of M1's PMOS diode load (W=1.3u L=0.13u). Their drains then follow vdd together, and the unit's drain equals M1's drain to within 2 mV. The two currents are compared at vbcg (I_K sourced, I_u sunk through alike mirrors whose Vsd errors cancel). The outputs are taken from a second unit replica on a long-L PMOS diode. Result: gm1*R/40 = 0.94..1.16 over the five corners, and gm1 moves by +-2 % over the supply range at tt.

**Later.** When M1 became 500 um / 0.2 um at 1.6 mA (m1-output-resistance.md)
the unit and its load replicas were scaled to 1/50 (10 um / 0.2 um under a
2.24 um PMOS with 5 k source resistor, a copy of the degenerated mirror) and
R retuned to 13.6 um / 2 um; the figures above are of the first sizes and
were not rerun on the new ones.
