# Mirror noise above budget with gm2 = 9 mS

Run: ad-hoc core deck (cg_pair, ng_mirror, cs_pair with ideal bias and an
ideal common-mode loop), tt, `.noise` 48-860 MHz with per-device summaries,
first-cut sizes: M2 four 13 um / 0.13 um units, undegenerated, gm2 = 9.2 mS.

Seen: nf_avg 4.2 dB. At 454 MHz the mirror (M2 + M3 + M4, both halves) gave
F-1 = 1.15 of a total 1.55. With the design review's F-1 = 1.44 gamma gm2 Rs
that is gamma about 1.7 for these short PMOS devices, not the budget's 1.

Cause: short-channel PMOS excess noise; gm2 can't drop further (higher |Vov|)
without taking M1's headroom at ss_cold.

Fix: each PMOS mirror unit (M2, M3, M4) got its own rppd source resistor,
400 ohm (0.16 V drop), and the units were widened to 28 um to win back Vsg.
A degenerated unit's noise current tends to 4kT/R. Same deck: nf_avg 3.07 dB
at tt, 3.4 dB at ss_hot; mirror share at 454 MHz about 0.35. Mirror ratios
still come from unit counts. A 600 ohm resistor gave 2.8 dB but left M1 in
triode at ss_cold (gp 0.26 V); 400 ohm is the compromise.
