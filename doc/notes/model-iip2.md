# The model's IIP2 against the transistors on the same draw

The behavioural model (`model/`) takes every parameter from block simulations
of the full `lna` netlist at the run's corner and seed (DR7) and solves the
two-tone steady state by harmonic balance; its IIP2 is held against the
transistor two-tone of `iip2_tran` on the same draw (row `model_iip2`, at most
1.5 dB, DR10). The common-mode IM2 at the outputs agreed from the first
version (within 5 %), and so did gain and noise (the model's NF 3.229 dB
against the noise bench's 3.229 dB at tt, seed 30002). The differential IM2,
which mismatch makes from the common-mode one, did not. Three attempts, each
run outside signoff on the decks the benches compose (rfmeas.iip2_tran and
model/blocks.py with a header and netlist written by `signoff sim`), with the
extracted core at tt (seed 30002 of a `--seed 3` run) and, from the third
on, also at ss_hot seed 3 and tt seed 1 (draws of `iip2_transistors`).

| attempt | model | seed 30002 tt, grounded / floating | transistors |
|---|---|---|---|
| 1 | each half as polynomials in its pin voltage (M1's current, M3's copy, the CG output with the output's conductance, the CS output); the mirror's response H(f) as the cross-coupled admittance y[inn, inp] over its DC value | +59.1 / +54.9 dBm | +54.3 / +51.8 dBm |
| 2 | as 1, with M1's distortion current spread as a test current in M1's place (gp to the pin) spreads, measured by AC | +55.4 / +55.4 dBm | +54.3 / +51.8 dBm |
| 3 | six nodes: the mirror gates gp/gn are nodes of the harmonic balance, each half's currents polynomials in pin, gate and output voltage from two-node DC sweeps, so the mirror's own distortion is left as uncancelled at RF as gp's capacitance leaves it | +62.2 / +57.9 dBm | +54.3 / +51.8 dBm |
| 4 | eight nodes (the CS gates g5p/g5n too) and the nodes' nonlinear charge: each capacitance C_ij = Im(Y_ij)/w at 200 MHz, at the operating point and 20 mV either side of it in each node, its derivatives integrated into a charge whose current d/dt q joins the polynomials' (first version: CM loop closed for the offsets) | +55.6 / +52.5 dBm | +54.3 / +51.8 dBm |

Attempt 1 failed on a cause found in its numbers: H was 0.66 at 50 MHz. The
pins couple into M1's shared gate vbcg at RF (about 7.5 % of a pin's voltage,
set by the bias's output resistance and vbcg's decoupling, a corner near
5 MHz), so y[inn, inp] falls by a third above 20 MHz for a reason that is not
the mirror's, and M1's distortion was scaled down with it. The fix of
attempt 2 measures the spread directly. Attempt 3 is the model now built;
on the two draws of `iip2_transistors` it reads:

| draw | model grounded / floating | transistors grounded / floating | error |
|---|---|---|---|
| ss_hot seed 3 | +37.2 / +37.3 dBm | +34.8 / +34.8 dBm | 2.5 dB |
| tt seed 1 | +45.5 / +46.4 dBm | +43.5 / +44.2 dBm | 1.9 / 2.2 dB |

The model is optimistic by 2 to 2.5 dB on draws whose IM2 lies 20 dB or more
above the transistor bench's floor (+66 dBm nominal, -106 dBc), where that
floor can't explain it; on the well-matched draw 30002 (-94 dBc) the floor
itself is within 12 dB. The model leaves out charge: the junction and gate
capacitances' own nonlinearity (M5's Cgs at g5, the mirror units' gates on
gp, the drains at the outputs) and any mismatch in them, which the kit draws
through the threshold and so through each capacitance's bias. So the
`model_iip2` row is not met, and the model's `iip2` row (its 40 draws) stands
beside the transistor row `iip2_transistors`, which the same runs hold.

Not tried (each is the next attempt): the nonlinear charge from AC runs at
offset bias points (dC/dV of each node's capacitance, injected as
d/dt(C'v^2/2)); a three-node sweep instead of the joined two-node ones.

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
