# Operating points that ngspice could not find (gain modes)

**Symptom.** With the gain modes' switches in the core, the benches'
operating point fell back to ngspice's transient operating point (which the
operating-point check refuses, rfmeas/opcheck.py) at some corner and mode:
ac at ff_cold in high and mid, ss_cold in low; the modes bench at ff_cold
after its `reset` to mid. Newton's first try and gmin stepping had failed at
most corners before the switches too; source stepping had carried them, and
now failed at these.

**Tried.** `itl1=1000` (more iterations a step) alone: ff_cold high
converged, ff_cold mid did not. `pivrel=1e-2` or `klu`: one case mended,
another broken. `rshunt=1e9` (1 Gohm from every node to ground): every case
converged, but it moved I6 by 5 % at tt and 19 % at ss_cold through the bias
block's high-impedance nodes: not the circuit any more.

**Cause.** Two things together: the operating point was on the edge of what
the steppers reach (the bias block's loops, the CM loop and the
cross-coupled input pair), and the switches add nodes that an off slice
leaves almost floating (the headers' drains, the M4 units' sources of off
units, held by leakage alone), which make gmin stepping's matrices poorly
conditioned.

**Fix.** `rshunt=1e11` and `itl1=1000` in the project's ngspice options
(signoff/dilnac.toml): 100 Gohm defines the floating nodes and moves I6 by
0.05 % at tt; and `benches/nodeset.inc`, included by every bench of the
`lna` netlist, seeds the output common mode at 0.45 vdd and the bias
block's vb5 and vbcg at 0.5 and 0.37 V. The nodesets act only in the first
iterations; the operating point they lead to is the same as source
stepping's to 3e-8 V at ff_cold. With them the modes bench converges at
tt, ss_hot, ff_cold and ff_hot in Newton's first try, at ss_cold through
stepping, and no run falls back to the transient operating point
(`signoff sim signoff/dilnac.toml modes --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--schematic --samples 0`), and the bench takes 56 s instead of 116 s.

**Later.** The first sign-off run with these seeds (on the extracted core)
had one more: the iip2_tran deck at ss_cold draw 5, whose own options
(`itl1=500 gminsteps=20`, spice3 gmin stepping) failed, and source stepping
after them. With ngspice's own dynamic gmin stepping and the project's
itl1 (the deck's option line cut to `method=gear reltol=1e-4`) the same
deck converged without the transient fallback (0 fallbacks; vctl 0.39767 V
against the fallback's 0.39769 V).

**And later.** The second sign-off run (of 2b7349d) had two more at ss_cold:
the zin bench without mismatch (every stepping failed) and the model's main
block deck at draw 4, in one of its DC sweeps (the first point of a CS-gate
sweep took more than itl2 = 500 iterations, with gmin stepping off there).
The seeds of vb5 and vbcg now scale with vdd (0.5 and 0.4 vdd: 0.54 and
0.43 V at 1.08 V, against 0.58 and 0.48 V at ss_cold), which took the zin
deck to Newton's first try, and the block deck's itl2 is 2000, which took
the sweep through source stepping. A battery of every bench with an
operating point at the five corners, with the mismatch rows' draws
(`signoff sim signoff/dilnac.toml ac zin cmloop modes noise startup --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot`, 121 runs on the extracted core) then had
no transient fallback.

**Then.** The clean-clone CI run of e232cd9 had three more, all in the
model's main block deck, at the first point of a CS-gate sweep (ss_cold
draw 4 in high mode, twice, and tt draw 12 in mid mode): the sweeps that
moved both halves' CS gates and outputs at once, through a VCVS in the n
half's holds (a cut of the deck's CPU, doc/notes/bench-cpu.md), started from
a point that neither Newton (itl1 100 or 1000) nor gmin or source stepping
reached. That cut is taken back: each half's CS gate is swept on its own
again, as in the runs before it, and the same draws (`signoff sim
signoff/dilnac.toml iip2 --corner ss_cold --samples 4 --at mode=3`, `--corner
tt --at mode=2 --samples 12`) converge without the transient fallback
(+47.18 and +47.60 dBm).

**Still open.** The clean-clone CI run of 224013b had one more: the model's
main block deck at ff_hot draw 28 (source stepping failed at its start). Not
mended in this stop; the iip2 row is on signoff/pending with it.

**Mended.** ff_hot draw 28: one point of the block deck's CS-gate sweep of
slice 1, p half (the gate -30 mV, the output -120 mV from the operating
point), met no current tolerance of 1e-12 A, neither by Newton with 2000
iterations nor by gmin or source stepping, while its neighbour at -40 mV
converged. With abstol 1e-11 it converged at once (model/blocks.py); the
mA branches' tolerance is reltol's 1e-6 of them, above either abstol, and
IIP2 moved by 0.003 dB at most on nine other runs (tt draws 1 and 2 in high
and mid mode, ss_hot, ss_cold, ff_hot and ff_cold draw 1). The draw gives
+52.79 dBm.
