# The core's layout: first-pass DRC and LVS failures

The core (`lna_core`: cg_pair, ng_mirror, cs_pair) is drawn by
`layout/lna_core.py` with the kit's PCells and straight wires: rows of
devices, each with a band of Metal3 buses above it that its Metal2 jumpers
reach, Metal4 trunks at the left (p half) and right (n half) joining the
rows, and MIM capacitors over the rows dropping onto buses by via stacks.
Run: `make layout`, then `signoff run signoff/lna_core.toml --only drc,lvs`.
The first pass failed as below; each was mended in the script.

| failure (first pass) | cause | fix |
|---|---|---|
| `*_Offgrid` on Metal1, Metal2, Via1 (1,552 shapes) | coordinates taken from the PCells' strip centres and cut arrays centred on odd sizes, off the kit's 5 nm grid | every rectangle and cut snapped to 5 nm (`snap`) |
| V3.b1, V4.b1 (546 cuts) | via arrays of more than 3 by 3 cuts need 0.29 um between cuts, the script used 0.22 um | `cuts` widens the space of a large array (Cnt.b1, V1.b1, Vn.b1) |
| MIM.g (C_cm) | one MIM device may be 5625 um2 at most; C_cm was one 82 x 82 um MIM (6724 um2) | C_cm as two 58 x 58 um MIMs (`xccm_1`, `xccm_2` in cells/ng_mirror.spice, 6728 um2 together) |
| TM1.b (13 places) | the mirror rows were 45.6 um apart, leaving 1.5 um between the two rows' MIM top plates (TopMetal1 space 1.64 um) | row pitch 45.8 um |
| LVS: 13 top plates not on vdd | the second mirror row's TopMetal1 bar dropped to Metal4 above the end of the vdd trunk, so its stack stood on nothing | each row's TopMetal1 bar lies over the row's own vdd bus and drops onto it beside the trunks |

The bypass capacitors of the mirror units (0.73 pF) were 22 x 22 um in the
schematic; in the array each unit is a tile 12.6 um wide with its MIM over it,
so they are 11 x 44 um (the same area, the perimeter 25 % longer; the cmim
model gives the same capacitance within 0.1 %), and their top plate is on
vdd (the schematic now names the top plate first, as LVS does).

After the fixes: `signoff run signoff/lna_core.toml` passes DRC (the kit's
deck, no density or antenna rules: the note of the run says so) and LVS
(netgen: 34 mirror units, 16 M1, 48 M5, 6 M6, 2 M3c, 38 rppd, 32 MIM in
both), 62,338 um2. The planted fault (`mirror_drains_swapped`: two mirror
units' drains exchanged between the halves) fails LVS.

## The halves' couplings did not match (IIP2)

**Symptom.** The first full `signoff run` on the extracted core (every
row's bias and draws as on the schematic) gave the transistor IIP2 of the
16 tt draws as +35.7 to +49.2 dBm (+41.8 to +58.6 on the schematic), and
+32.7 dBm at ss_hot; the nominal core, no mismatch, gave +42.5 dBm
(floating source) at tt (`signoff sim signoff/dilnac.toml iip2_tran
--corner tt --samples 0`), where the schematic is symmetric to the
simulator's floor.

**Cause.** Every band of buses ran the full width with signals side by
side in the order p, n, next net's p, n: so outn lay beside gp but outp not
beside gn, g5p beside outn but g5n beside s5p, and so on. Compared net by
net with its mirror (p and n exchanged), the extraction held 20 to 44 fF
more on one half's coupling than on the other's (outn-vdd, gn-outp,
gn-d3p, ...): a systematic imbalance that IIP2 reads as mismatch.

**Fix.** Each band puts a rail between every two signals (`shielded`: vss
in the NMOS rows, vdd in the mirror rows, vdd and vss in turn in R3, so
each p net has rails of the same kinds beside it as its n net). The
largest difference between a coupling and its mirror fell to 8.6 fF
(gn-vss), the rest under 6 fF. Nominal IIP2 of the extracted core after
the fix: +66.1 dBm at tt, +68.1 at ss_hot; 16 tt draws +40.7 to +56.0 dBm
(`signoff sim ... iip2_tran --corner tt --samples 16`). Its cost: 72,152
um2 against 62,338, and 4.5 pF of wiring against 3.5 (mostly to the rails);
gain 16.96 dB at tt and 15.66 dB at ss_cold, S11 -11.18 and -10.72 dB.
ss_hot draw 3 stays at +34.8 dBm, as on the schematic without wiring
(+34.6 dBm, the same draw): it is the draw, not the layout.
