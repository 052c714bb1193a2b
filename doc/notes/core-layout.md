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
so they are 10.7 x 45.25 um (the area within 0.04 %, the perimeter 27 %
longer; the cmim model's capacitance is its area's), and their top plate is on
vdd (the schematic now names the top plate first, as LVS does). The width
is set by the Metal5 bottom plate, 0.6 um round the MIM: 11.9 um, wider than
10 um, so M5.f asks 0.6 um to the next tile's plate, and 12.6 - 11.9 leaves
0.7 um. The kit's deck as signoff runs it does not report M5.f (README,
Layout); tests/test_wide_space.py checks it.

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

## The gain-mode switches drawn

**What was drawn.** The core's schematic gained a 300 um PMOS header in
every PMOS unit (M2, M3, M4, M6), M5's C5, Rb and C_N split a slice with
three switches at each Rb's DC end, the enables' inverters and the dummy
loads of slices 2 and 3. `layout/lna_core.py` now draws:

- each mirror tile with its header above the row's band (the band gained
  vss, en_s2b and en_s3b for the headers' gates); the unit's resistor foot
  hN rises through the band in Metal2 to the header's drains, and the
  unit's own ntap takes a jumper of its own to vdd (it had shared the foot,
  which is vdd no more). Tiles 56 um tall (45.8 before); the dummy tiles'
  headers have every terminal on vdd, as the dummies' PMOS have;
- M4's slices over the array: each slice's p units are two pairs mirrored
  about the middle column, one pair a row, with equal spreads (8 + 1,
  4 + 5, 2 + 7 columns), the n units the p units turned by 180 degrees, so
  every slice of each half has the array's centre as centroid;
- R0: each slice's Rb (flat) with xsh, xsb, xsd above its heads; the p
  slices are the n slices' mirror image about the axis, the inverters
  between them; R2: each four of M5 on one slice's gate, a slice's p and n
  fours side by side (slice 1 at the ends, slice 3 in the middle); R3: each
  M6 slice with its header at its right, the dummy loads after R_L (slice
  3's is slice 2's with p and n exchanged, so their strip capacitances
  average out);
- C5 (six of 40.4 um) over R2's band, C_N (six of 9.2 um) over R0's, where
  the outputs now have buses, C_cm over R3.

Sign-off: `signoff run signoff/lna_core.toml` passes (DRC, LVS: 256
instances from 1,870 drawn devices, core_gain 17.07 dB at tt, the planted
fault caught by LVS); 96,507 um2 (320 x 302 um) against 72,152, 7.65 pF of
wiring against 4.54 (most of the new part between vdd and vss).

| failure | cause | fix |
|---|---|---|
| the header does not fit its tile | 60 fingers of 5 um are 31 um wide, the tile 12.6 um | 20 fingers of 15 um (10.5 um wide), schematic ng=20 in every header; the same w |
| NBL.a in R3 (12 places) | the kit's ntap1 draws nBuLay around itself, and the deck also makes nBuLay from wide NWell; where the header's well ended flush with its tap's square, the two left slivers under 1 um | the well reaches 0.07 um past the tap, as every other tap's does |
| NBL.b in R3 | the header's tap 0.76 um from the next slice's M6 tap (nBuLay space 1.5 um) | slices 1 um further apart |
| M1.b at the inverters | the source jumper's pad reached 0.05 um under the source bar, a notch against the even strips of a 2-finger device | the pad starts at the bar |
| `make pex`: merge.py stopped (KeyError) | it took every line of lna_core as a block instance; the inverters are the top cell's own devices | merge.py keeps such a device as it stands |
| core_gain could not run | benches/core_ac.sp still had the 14 ports | it drives the mode ports through the fixture modeset (high gain) |

**The gates' buses put capacitance on the pin.** First extraction
(`make pex`, then `signoff sim signoff/dilnac.toml ac --corner tt`):
pin capacitance 2.42 pF at 860 MHz against 2.17 on the schematic, S11
-10.27 dB against -11.24, gain at 860 MHz 16.64 dB against 17.13. Cause:
each slice's gate had two buses running the full 320 um width between
shield rails (R0 and R2), 204 fF a slice, 612 fF a half against the
single gate's 385 fF before; C5 puts a gate's capacitance on the pin
almost whole. Fix: a bus may stop where its devices end (`Row(...,
spans)`): in R0 each half's gates reach the axis, in R2 a slice's p and n
buses reach their farthest four and are of one length, R0's outputs reach
the far half's C_N. Then 154 to 161 fF a slice; ac at tt: pin capacitance
2.30 pF, S11 -10.70 dB, gain 16.78 dB at 860 MHz and 17.65 dB at most
(droop 0.87 dB), divider 0.948, zin_dm 48.7 ohm.

## The halves' loads did not match again (IIP2)

**Symptom.** Nominal transistor IIP2 of the extracted core at tt
(`signoff sim signoff/dilnac.toml iip2_tran --corner tt --samples 0`, the
transistor figures of rfmeas.iip2_tran): +58.3 dBm with the floating
source, +63.9 grounded; the schematic gives +87.8 (the simulator's floor),
the core drawn before the switches +66.1.

**How it was found.** The same run by hand on copies of the merged core
with groups of its wiring capacitances taken out: none, +87.3 dBm; only
those to vdd and vss, +62.2; only those between signals, +66.4; only gp's
and gn's to vdd and vss, +66.2; only the gates' (g5), +72.2. Summed per
half, gn had 7.5 fF more to the rails than gp, g5n 4.3 fF more than g5p.

**Cause.** Every band holds a pair's p bus under its n bus, so each n
device's jumper is the longer one and crosses the p bus: with the headers'
nets and the slices' gates the array's and R2's bands grew, and so did the
difference. R5's band was R4's, though its units are R4's turned with p and
n exchanged.

**Fix.** R5's band is R4's with p and n exchanged; R2's gate buses stand n
above p (R0's p above n). gn against gp 2.1 fF, outn against outp 1.2 fF,
the gates within 1 fF. Nominal IIP2 +64.3 dBm after the first, +69.6 dBm
(grounded +74.1) after both. ac at tt on the extracted core: gain 16.78 dB
at 860 MHz (17.65 at most, droop 0.87 dB), S11 -10.70 dB, zin_dm 48.7 ohm,
pin capacitance 2.29 pF, divider 0.948.

**Open.** tests/test_extracted_draws.py fails on the extracted core:
seed 5's first draw finds no operating point by gmin or source stepping and
falls back to a transient operating point, which the operating-point check
refuses (the same currents within 0.03 % of the schematic's). On the
schematic gmin stepping fails in every run at tt (da7f539's ac too) and
source stepping finds the point; the extracted netlist's other node order
loses it in this draw. At ss_cold (`signoff sim signoff/dilnac.toml ac
--corner ss_cold`, six draws) the schematic itself falls back in draw 4,
the extracted core in draw 6, so the rows gain_mismatch and s11_mismatch
go unmeasured there on either netlist. The bench's DC start is not mended
here.

## The pass switch a PMOS

**What was drawn.** Each slice's pass switch xsb is a PMOS of 8 um (two
fingers of 4 um) on en's complement (slice 1's on vss), body vdd, where it
was an NMOS of 2 um (doc/notes/pass-switch.md). In `rb_slice` it stands
where the NMOS stood, between xsh and xsd: its middle strip (the drain, b5)
drops to the slice's b5 bar as the NMOS's left strips do, its outer strips
(the sources, vb5) join in a Metal1 bar over it with a jumper up to vb5;
its ntap sits at its right in a well 0.31 um past the tap on every side
(the NBL.a sliver of the headers' first pass), and takes a jumper of its
own to R0's vdd bus. xsd and the NMOS' ptap moved 2.5 um to the right
(the well 1.9 um from xsd's Activ, NW.d 0.31 um), over Rb's free length, so
the slice and the core keep their size. The n slices are still drawn in
the mirrored frame, so they are the p slices' mirror image, and the six
slices are alike.

Slice 3's dummy-load switch xsx_s3 turned in the schematic (drain xn_s3)
needs no new drawing: `dummy_load` draws slice 3 as slice 2 with p and n
exchanged, so its five even strips, the two outer ones among them, were
already on xn_s3, and they are the schematic's drain in both slices.

Sign-off: `signoff run signoff/lna_core.toml` passes (DRC, LVS, core_gain,
the planted fault caught by LVS) at first drawing; 96,507 um2 (320 x 302
um) as before. `make pex`: 256 instances from 1,876 drawn devices (1,870
before: one finger more a slice), 7,660 fF of wiring. On the extracted
core (`signoff sim signoff/dilnac.toml ac startup --corner tt,ss_cold
--samples 0 -j 2`):

| corner | settle_us | gain at 860 MHz, dB | S11, dB | pin capacitance, pF |
|---|---|---|---|---|
| tt | 3.86 | 16.78 | -10.70 | 2.295 |
| ss_cold | 3.71 | 15.59 | -10.36 | 2.49 |

(settle at ss_cold 6.79 us with the NMOS; 3.84 and 3.68 us on the
schematic with the PMOS.)

| failure | cause | fix |
|---|---|---|
| tests/faults/slice3_on_slice2_enable.patch no longer applied | its hunks held the NMOS pass switches on en_s3 | rewritten: slice 3's xsb and xsd, both on en_s3b, put on en_s2b in the schematic and in `rb_slice`; the other three patches' hunks moved to the script's new lines |

## The slices' decoders drawn (DR18)

The schematic of 7297730 made each switched slice's headers from (en, chg)
and slowed them through rhigh: the Rb shunts xsh went, xsd became a weak
0.15 / 10 um sink, M4's headers moved to h4g_sN and M6's to h6g_sN, and the
top cell grew a decoder a slice (two inverters, a NAND, a NOR, two rhigh).
Drawn as:

- RD, a new row under R0: slice 2's decoder at the left of the axis, slice
  3's at its right, each a line of single-finger gates (mos_group) with its
  two rhigh laid flat (the kit's PCell, w 0.5 l 16.7 b 1 and 2; Magic and
  signoff's extraction give the same w, l, b). Its band: the rails and the
  four control pins (the ports' labels now here), then one track a kind of
  local net, each slice's net on its own span (h4m and h6m share one, h4d
  and h6d another), so twelve tracks for 22 nets;
- trunks: en_s2b, h6g_s2, h4g_s2 at the left, slice 3's at the right; the
  mirror rows' bands hold h4g_s2 and h4g_s3 where en_s2b and en_s3b stood,
  R3's band both h6g beside the enables' complements (for the dummy loads);
- R0: xsb at xsh's old place, xsd (10.7 um long) after it; R0's band lost
  en_s2, en_s3, chg_s2, chg_s3. The RF rows are drawn as before, only
  higher.

Sign-off: `signoff run signoff/lna_core.toml` passes (DRC, LVS, core_gain
17.18 dB at ss_hot, the planted fault caught by LVS) at first drawing;
104,709 um2 (320 x 327 um). `make pex`: 274 instances from 1,886 drawn
devices, 8,104 fF of wiring.

| failure | cause | fix |
|---|---|---|
| `make pex`: merge.py stopped (KeyError 'b=1') | rhigh was not among its device kinds, so the decoder's resistors read as block instances | rhigh added |
| `make pex`: merge.py, xsd's diffusion twice the kit's formula's | the PCell draws a finger narrower than a contact 0.3 um wide at its contacts; the merged instance, with no ad or as, simulates the formula's 0.1 um2 less (about 0.1 fF) | such groups are counted, not compared |
| three fault patches' layout hunks no longer applied (or only with fuzz) | their context held the removed xsh and the mirror band's en_s2b, en_s3b | layout hunks regenerated on the new script, and the cell hunks of slice3_on_slice2_enable and m4_unit_missing on the new cells |
