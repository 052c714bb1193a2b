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
