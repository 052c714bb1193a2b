# The cmloop bench ran without the wire loads

**Symptom.** When the benches moved onto the core's ports (DR14), every figure
at tt stayed the same except the CM loop's: phase margin 76.08 deg before,
76.05 after; gain margin 33.67 dB before, 33.70 after (`signoff sim
signoff/dilnac.toml cmloop --corner tt` on the commit before and after).

**Cause.** benches/cmloop.sp opened the loop at vctl by copying the top level
into its own subcircuit, with the five blocks but without the wire-load
estimates that cells/lna.spice held; so the loop gain was measured on a
slightly lighter circuit than every other bench. Adding the estimates to the
old deck by hand gave the new figures exactly.

**Fix.** cmloop's opened top instantiates the bias, the core (lna_core, the
loop broken at its port vctl), the CM amplifier and the ammeters in the
order of cells/lna.spice, with the wire-load estimates that stay outside
the core (the core's own wiring comes with its extraction).
tests/test_cmloop_copy.py holds the opened top level equal to the lna
subcircuit line for line, but for the CM amplifier's output (vctl_o) and
the two probes. The difference had been 0.03 deg.
