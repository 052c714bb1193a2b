# The model's IIP2 against the transistors on the same draw

The behavioural model (`model/`) takes every parameter from block simulations
of the full `lna` netlist at the run's corner and seed (DR7) and solves the
two-tone steady state by harmonic balance; its IIP2 is held against the
transistor two-tone of `iip2_tran` on the same draw (row `model_iip2`, at most
1.5 dB, DR10). The common-mode IM2 at the outputs agreed from the first
version (within 5 %), and so did gain and noise (the model's NF 3.229 dB
against the noise bench's 3.229 dB at tt, seed 30002). The differential IM2,
which mismatch makes from the common-mode one, did not. Four attempts, each
run outside signoff on the decks the benches compose (rfmeas.iip2_tran and
model/blocks.py with a header and netlist written by `signoff sim`), with the
extracted core at tt (seed 30002 of a `--seed 3` run) and, from the third
on, also at ss_hot seed 3 and tt seed 1 (draws of `iip2_transistors`).

| attempt | model | seed 30002 tt, grounded / floating | transistors |
|---|---|---|---|
| 1 | each half as polynomials in its pin voltage (M1's current, M3's copy, the CG output with the output's conductance, the CS output); the mirror's response H(f) as the cross-coupled admittance y[inn, inp] over its DC value | +59.1 / +54.9 dBm | +54.3 / +51.8 dBm |
| 2 | as 1, with M1's distortion current spread as a test current in M1's place (gp to the pin) spreads, measured by AC | +55.4 / +55.4 dBm | +54.3 / +51.8 dBm |
| 3 | six nodes: the mirror gates gp/gn are nodes of the harmonic balance, each half's currents polynomials in pin, gate and output voltage from two-node DC sweeps, so the mirror's own distortion is left as uncancelled at RF as gp's capacitance leaves it | +62.2 / +57.9 dBm | +54.3 / +51.8 dBm |
| 4 | eight nodes (the CS gates g5p/g5n too) and the nodes' nonlinear charge: each capacitance C_ij = Im(Y_ij)/w at 200 MHz at the operating point and at offset ones, its derivatives integrated into a charge whose current d/dt q joins the polynomials' | +55.6 / +52.5 dBm | +54.3 / +51.8 dBm |

Attempt 1 failed on a cause found in its numbers: H was 0.66 at 50 MHz. The
pins couple into M1's shared gate vbcg at RF (about 7.5 % of a pin's voltage,
set by the bias's output resistance and vbcg's decoupling, a corner near
5 MHz), so y[inn, inp] falls by a third above 20 MHz for a reason that is not
the mirror's, and M1's distortion was scaled down with it. Attempt 2
measured the spread directly and was still off on the floating source.
Attempt 3 was right in its structure and optimistic on every draw:

| draw | attempt 3, grounded / floating | attempt 4 | transistors | error, attempt 4 |
|---|---|---|---|---|
| ss_hot seed 3 | +37.2 / +37.3 dBm | +35.6 / +35.6 dBm | +34.8 / +34.8 dBm | 0.8 dB |
| tt seed 1 | +45.5 / +46.4 dBm | +44.0 / +44.6 dBm | +43.5 / +44.2 dBm | 0.5 / 0.5 dB |
| tt seed 30002 | +62.2 / +57.9 dBm | +55.6 / +52.5 dBm | +54.3 / +51.8 dBm | 1.3 / 0.7 dB |

Cause: the model had no charge of its own beyond the linear one. The
junction and gate capacitances move with their bias (M5's gate at g5, the
mirror units' gates on gp, the drains at the outputs), their charge makes
second- and third-order currents at RF that no DC sweep sees, and the kit's
mismatch moves each device's threshold and so each capacitance's bias. The
same omission made the model's IIP3 1.5 to 2.3 dB optimistic (tt: +3.84 dBm
against the transistors' +1.50).

Two faults of the charge's first version showed in IIP3 at 450/455 MHz (the
`model` bench's block simulations rerun on the headers of `signoff sim
signoff/dilnac.toml model --corner tt,ss_hot,ff_cold`):

| charge | tt | ss_hot | ff_cold |
|---|---|---|---|
| none | +3.76 dBm | -0.86 dBm | +8.06 dBm |
| offsets with the CM loop closed, third order from each node's own second derivative | -3.47 | -2.88 | -2.82 |
| the same with the mixed second derivatives of a half's nodes | -3.63 | -3.25 | -2.88 |
| the CM loop opened (vctl held) for the offsets, mixed third order: the model built | +2.43 | -1.55 | +5.65 |
| transistors (twotone deck, same netlist) | +1.50 | -2.32 | +4.70 |

With the loop closed, moving an output by 20 mV at DC moved vctl and M6's
bias, as no RF swing does: the outputs' capacitance seemed to bend by up to
60 pF/V^2. Each node's own second derivative alone misstates a capacitance
between two nodes that move together (C5's plates, a gate and its source).
For IIP2 the third order does not count (the same figures to 0.01 dB
without it), so the `iip2` bench takes the first derivative from one-sided
2 mV moves alone; the `model` bench takes central 20 mV moves and each two
nodes of a half together.

In the signoff run (README, "Results") the built model met `model_iip3` at
all five corners (0.77 to 0.96 dB) and agreed with the transistors within
1.21 dB on 25 of the 27 draws of `model_iip2` that ran; it missed on two,
ss_hot draw 4 (3.24 dB: transistors +59.0, model +55.8 dBm grounded) and tt
draw 4 (1.65 dB), both draws whose IM2 lies at -97 to -99 dBc, within 10 dB
of the product the layout's own asymmetry makes without mismatch (+66.1 dBm,
-106 dBc at tt on the transistors; the transistor bench's numerical floor is
near -220 dBc, doc/notes/iip2-bench.md). There the differential product is a
small remainder of mismatch and layout terms that nearly cancel, and a small
error in any one term moves it by decibels. So `model_iip2` stands on the
pending list with these four attempts. Not tried: the model's charge at the
product's frequency instead of 200 MHz; AC runs at more than one offset a
node, for the charge's curvature.

## The block simulations' time at ss_cold

The first signoff run of the 40-draw `iip2` row took 177 s a draw at ss_cold
(968 s the longest) against 12-29 s elsewhere, and 28 of its 41 ss_cold runs
gave no figure. ngspice starts every analysis from a fresh operating point
(each of the deck's ~150 AC runs), and at ss_cold each failed Newton and
gmin stepping before source stepping found it; with vntol 1e-8 some fell
back to a transient operating point, which the operating-point check
refuses. Fix (model/blocks.py): vntol 1e-6, itl1 100, no gmin stepping, and
for IIP2 the charge from one-sided 2 mV moves (9 operating points, not 17);
a draw then takes 27 s at ss_cold and 8 s at tt with the same figures
(+41.78 / +42.29 dBm, ss_cold draw 2, before and after), and the next signoff
run refused ss_cold draws only for M6's current.

## Attempt 5: the well-balanced draws

Runs: `signoff sim signoff/dilnac.toml iip2_tran --corner tt` at 9227975
(16 draws, 53 min 48 s on one core), whose run folder gave the netlist (the
cells, the core extracted) and the draws' headers; then, one forced error
at a time, `python3 sens.py CORNER VARIANT`, a design-time script, not
kept: it writes the corner's header as signoff writes it (without the
mismatch libraries, or with them and a draw's seed), patches one line of a
copy of the netlist, and runs `rfmeas.iip2_tran.run_source` for both
sources and `model.bench.build` with `model.figures.iip2` on the same two
files, as `rfmeas.iip2_tran.model_figures` does. Besides IIP2 it keeps the
product as a phasor, H2 = V_dm(f1 + f2) / (E1 E2) (E: each tone's EMF
phasor; the pair's even part at -40 dBm, in mV/V^2), so that terms add and
can be compared in size and sign: a forced error's term is its H2 less the
unforced circuit's, and its error |term_model - term_transistors| /
|term_transistors|. A figure `a / b` is grounded-centre / floating source.

The 16 draws at tt (the row takes the first six: two outside): 13 within
1.49 dB and three misses, all well-balanced draws: draw 1 8.98 dB
(transistors +60.4 / +54.9 dBm, model +69.4 / +58.5), draw 6 7.25 dB, draw
13 9.70 dB (+80.9 / +61.3 against +71.2 / +63.8). In each the model's error
is nearly the same phasor for both sources (draw 1: +1.86-2.20j and
+1.69-2.34j mV/V^2, where the transistors' product is 4.15 and 7.72 mV/V^2
in size): a term made inside the core, not by the source's common mode.

Forced errors, nominal tt (IIP2 in dBm; model - transistors in dB; |term|
grounded, mV/V^2; for the unforced circuit |H2| and, in brackets, the
model's error):

| forced error | transistors | model | difference | \|term\| | term error |
|---|---|---|---|---|---|
| none (the layout's own imbalance) | +65.5 / +70.9 | +64.6 / +72.0 | -0.91 / +1.14 | 2.25 | (0.43 / 0.36 mV/V^2) |
| dL +2 nm, one M1 instance (xcg.xm1p_1) | +64.0 / +62.6 | +65.2 / +64.2 | +1.18 / +1.62 | 2.00 | 14 / 11 % |
| dL +2 nm, one M5 instance (xcs.xm5p_s1_1) | +66.7 / +86.4 | +65.1 / +83.4 | -1.56 / -2.92 | 1.07 | 5 / 6 % |
| dL +2 nm, one M2 unit (xcg.xm2p_1) | +65.4 / +63.8 | +66.4 / +66.0 | +1.03 / +2.18 | 1.00 | 42 / 25 % |
| dL +2 nm, M3 of the p half (xcg.xm3p) | +71.4 / +67.7 | +69.0 / +70.2 | -2.37 / +2.52 | 2.11 | 28 / 18 % |
| dL +2 nm, M3c of the p half (xcg.xm3cp) | +64.4 / +69.4 | +63.3 / +68.8 | -1.12 / -0.61 | 0.52 | 45 / 73 % |
| dL +2 nm, one M4 unit (xng.xm4p_s1_1) | +65.7 / +78.4 | +64.4 / +74.6 | -1.35 / -3.85 | 0.99 | 15 / 12 % |
| R_L of the p half +1 % (xng.xrlp, m = 1/1.01) | +56.9 / +61.8 | +56.2 / +61.4 | -0.70 / -0.41 | 4.88 | 5 / 4 % |
| C5 of the p half +1 % (xcs.xc5p, w) | +61.0 / +58.9 | +60.9 / +59.0 | -0.11 / +0.10 | 1.89 | 3 / 1 % |
| M6 of the p half +1 % W (xcs.xm6p_s1..3) | +63.1 / +63.8 | +63.2 / +64.8 | +0.10 / +1.00 | 1.67 | 3 / 3 % |
| extraction gp-outn (8.0 fF) doubled | +61.3 / +59.2 | +60.5 / +58.4 | -0.81 / -0.74 | 2.17 | 3 / 1 % |
| extraction outn-g5p (12.8 fF) removed | +55.4 / +53.9 | +55.2 / +53.7 | -0.29 / -0.17 | 5.02 | 3 / 4 % |
| extraction gn-vss set to gp-vss's (-8.6 fF) | +70.5 / +69.4 | +68.9 / +68.0 | -1.63 / -1.38 | 1.98 | 9 / 5 % |

The same at ss_hot:

| forced error | transistors | model | difference | \|term\| | term error |
|---|---|---|---|---|---|
| none | +66.8 / +69.6 | +65.7 / +71.3 | -1.10 / +1.68 | 1.97 | (0.56 / 0.46 mV/V^2) |
| dL +2 nm, one M1 instance | +58.8 / +57.6 | +60.7 / +59.1 | +1.86 / +1.49 | 4.44 | 14 / 13 % |
| dL +2 nm, one M5 instance | +65.3 / +75.5 | +63.6 / +71.9 | -1.78 / -3.60 | 2.12 | 7 / 7 % |
| dL +2 nm, one M2 unit | +62.6 / +60.7 | +64.9 / +62.9 | +2.33 / +2.17 | 2.12 | 30 / 24 % |
| dL +2 nm, one M4 unit | +68.3 / +75.4 | +66.4 / +75.8 | -1.88 / +0.35 | 0.61 | 22 / 17 % |
| R_L of the p half +1 % | +57.4 / +62.6 | +56.3 / +61.8 | -1.06 / -0.82 | 5.32 | 9 / 8 % |
| C5 of the p half +1 % | +62.6 / +60.1 | +62.4 / +60.4 | -0.11 / +0.27 | 1.45 | 4 / 1 % |
| M6 of the p half +1 % W | +61.4 / +60.6 | +62.3 / +61.8 | +0.91 / +1.21 | 2.76 | 6 / 6 % |
| extraction gp-outn doubled | +64.7 / +62.5 | +63.0 / +60.9 | -1.72 / -1.57 | 1.37 | 6 / 6 % |
| extraction outn-g5p removed | +56.6 / +56.1 | +56.2 / +55.6 | -0.48 / -0.46 | 4.75 | 6 / 11 % |

Seen: the terms that pass through the mirror are the ones the model gets
wrong in size and phase (M2 unit 25-42 %, M3 18-28 %, M4 unit 12-22 %, and
M1, whose imbalance reaches the output through gp, 11-14 %); those that do
not (M5, R_L, C5, M6, the extraction's capacitances) are within 1-11 %. In
a well-balanced draw the mirror's terms are a large share of the remainder,
and a quarter to a half of each is then decibels.

Two nets inside the blocks differ between DC and RF and are not among the
model's eight nodes: the sources of the bypassed mirror units (M3's and
M4's 300 ohm, bypassed by 0.73 pF, a zero at 0.73 GHz: degenerated at DC,
partly held at 200-450 MHz), and M1's shared gate vbcg (held by the bias at
DC, moved at RF by the pins through M1's Cgs). Each was taken away on both
sides, in the transistors and in the model's netlist alike: every mirror
unit's bypass MIM shrunk to 1 x 1 um (xng.xcb4*, xcg.xcb3*, or either
alone), and vbcg held by 10 nF to vss inside the core. Term error (grounded
/ floating), and for the unforced circuit the model's error in mV/V^2:

| tt | as drawn | vbcg held | M4 bypass removed | M3 bypass removed | M3, M4 bypass removed | both |
|---|---|---|---|---|---|---|
| none | 0.43 / 0.36 | 0.14 / 0.13 | 0.17 / 0.17 | 0.35 / 0.29 | 0.15 / 0.17 | 0.03 / 0.04 |
| M1 dL | 14 / 11 % | 14 / 12 % | - | - | 5 / 4 % | 3 / 3 % |
| M2 unit dL | 42 / 25 % | 38 / 22 % | 27 / 10 % | 40 / 22 % | 22 / 6 % | 10 / 3 % |
| M5 dL | 5 / 6 % | - | - | - | 2 / 2 % | 0 / 0 % |
| M3 dL | 28 / 18 % | - | - | - | - | 8 / 6 % |
| M4 unit dL | 15 / 12 % | - | - | - | - | 0 / 0 % |
| R_L +1 % | 5 / 4 % | - | - | - | - | 0 / 1 % |
| C_N of the p half +1 % | - | - | - | - | - | 2 / 1 % |
| one M4 unit's resistor +1 % | - | - | - | - | - | 1 / 2 % |
| M3c dL | 45 / 73 % | - | - | - | - | 96 / 111 % |

| ss_hot | as drawn | M3, M4 bypass removed | both |
|---|---|---|---|
| none | 0.56 / 0.46 | 0.13 / 0.14 | 0.03 / 0.04 |
| M1 dL | 14 / 13 % | 2 / 2 % | 2 / 2 % |
| M2 unit dL | 30 / 24 % | 6 / 3 % | 2 / 1 % |
| M5 dL | 7 / 7 % | - | 0 / 0 % |
| R_L +1 % | 9 / 8 % | - | 1 / 1 % |

The two missed draws at tt, the same header (the draw's seed and mismatch
libraries), IIP2 transistors against model, and the model's error in
mV/V^2:

| draw | as drawn | vbcg held | bypass removed | both |
|---|---|---|---|---|
| tt draw 1 | +60.4 / +54.9 against +69.4 / +58.5 (2.88 / 2.89) | +60.8 / +55.9 against +67.5 / +59.1 (2.41 / 2.47) | +78.0 / +58.3 against +75.1 / +57.8 (0.28 / 0.36) | +81.65 / +60.37 against +81.66 / +60.60 (0.14 / 0.17) |
| tt draw 13 | +80.9 / +61.3 against +71.2 / +63.8 (1.13 / 0.94) | +75.5 / +61.7 against +70.8 / +64.0 (0.94 / 0.90) | +61.3 / +63.1 against +61.2 / +65.1 (0.79 / 0.71) | +60.7 / +62.7 against +60.6 / +64.2 (0.64 / 0.66) |

Cause: the model lacks the RF nonlinearity of the devices behind those two
nets. Its DC sweeps see each mirror unit degenerated by its full resistor
and vbcg still; its charge runs move one node at DC, which the unit's
source follows and vbcg does not, and read at 200 MHz how Y moved. What
they read is not the devices' charge: with the bypass the outputs'
"capacitance" moves with gp by -4.42 pF/V (a[outp, gp, gp]), against -0.14
pF/V without it, the bypassed units' RF transconductance moving with a bias
that at DC moves their source too; and through vbcg a pin's capacitance to
the other pin moves with the other pin's voltage (a[inn, inp, inn] = +334
fF/V) while its own does not move with the first pin's (a[inn, inn, inp] =
-8 fF/V), which no charge function of the node voltages gives (both are 0
with vbcg held). The mirror's own even-order current, which the diode M2
cancels against M4 at DC, is left at RF by the bypass, and the model
misstates that remainder, so every imbalance that reaches gp (M1, M2, M3,
M4, and the layout's gn-vss 8.6 fF more than gp-vss) carries a share the
model gets wrong. With both nets taken away, every forced term but M3c's is
within 0-10 % at tt and 0-2 % at ss_hot, the unforced error falls from 0.43
to 0.03 mV/V^2, and draw 1, now balanced to +81.65 dBm, agrees within 0.01
/ 0.23 dB. The bypass is the larger part (draw 1: 2.88 -> 0.28 mV/V^2
without it, 2.41 with vbcg held); the M4 units' bypass more than M3's (M2
term: 27 / 10 % and 40 / 22 % with either alone taken away).

A third term remains: M3's cascode M3c, whose term the model makes about
twice the transistors' (45 / 73 % as drawn, 96 / 111 % with both nets taken
away; 0.33-0.52 mV/V^2 for 2 nm). Draw 13 keeps 0.64 / 0.66 mV/V^2 with
both nets taken away, 1.6 dB on the floating source at +62.7 dBm; that
error is -2.0 times M3c's term error at a phase within 5 degrees, as a
difference of about 4 nm between the halves' M3c (one instance a half, dL
sigma 2 nm, and its threshold) would give. Its cause is not isolated: M3c's
source is the internal net d3p and its drain the other half's pin; the
cross term between a half's gate gp and the other pin, which the halves'
polynomials leave out (`halves.joined`), was fitted from one more DC sweep
and changed M3c's case by 0.01 mV/V^2.

Tried and no cure: the charge at the product's frequency, F_Q = 450 MHz
instead of 200 MHz (attempt 4's untried item): the M2 term -0.67 - 0.29j
against -0.74 - 0.35j mV/V^2 at 200 MHz, the transistors' -1.00 - 0.02j;
the charge as C_ij(v) dv_j/dt instead of d/dt of its integral along the
ray: the same product within 1e-4 (the tones lie 50 MHz apart, and the two
forms differ by terms in f2 - f1).

Fix, not made here: the model needs the two nets as nodes. Each half's
thirteen bypassed sources (M3 and the twelve M4 units: the same unit at the
same current) driven together as one node, each net held at its own
operating point, and vbcg as one node shared by the halves; M4's and M3's
currents then become polynomials in gate, source and output, and M1's in
pin, gate and vbcg, and the bypass and the bias's output impedance move
from the polynomials into the measured Y. That changes the block
simulations (eleven nodes against eight, a node of thirteen nets, a node
shared by both halves, and more AC and charge runs), each half's
polynomials and the harmonic balance, and M3c's term wants its own look; it
is the next attempt, and `model_iip2` stays on the pending list.