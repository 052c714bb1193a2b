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
