# The extracted core counted the gates' fringe capacitance twice

**Symptom.** The first `signoff run signoff/dilnac.toml` on the extracted core
(build/pex/lna_core.spice as merged then): gain 13.84 dB at ss_cold (15.85 on
the schematic with no wiring at all), droop 2.49 dB, S11 -8.66 dB, pin
capacitance 3.21 pF at 860 MHz (2.35 on the schematic), the C5 divider 0.845;
every corner alike (tt: gain 14.96 dB, droop 2.20 dB).

**How it was found.** The ac deck of that run at ss_cold, rerun by ngspice
with groups of the merged netlist's 734 wiring capacitors taken out
(gp/gn's, the inputs', the outputs', g5's, the mirror sources', the
differential couplings one pair at a time): no group set more than a third of
the loss, and with none of them the extracted core gave the schematic's
figures. An earlier hand check at tt, made with the first merge (which still
wrote ad/as and pre_layout=0), had given 17.04 dB and 2.16 pF.

**Cause.** When the merge stopped writing the drawn diffusion (DR15,
doc/notes/extracted-draws.md) it also dropped `pre_layout=0`. The kit's MOS
model then takes its default, pre_layout=1, and adds its estimate of the
gate's fringe and overlap capacitance (cfrw, lov in sg13g2_moslv_parm.lib),
which Magic's extraction holds already: counted twice on all 784 MOS
fingers.

**Fix.** layout/merge.py writes pre_layout=0 on every merged MOS instance, as
signoff's own extraction does; it enters only the model's parameters, not the
branches whose draws DR15 keeps. Extracted core after the fix (`signoff sim
signoff/dilnac.toml ac`): tt gain 17.04 dB, droop 0.71 dB, S11 -11.15 dB,
pin capacitance 2.16 pF; ss_cold 15.72 dB, droop 1.07 dB, S11 -10.74 dB,
2.38 pF, divider 0.934. tests/test_extracted_draws.py still finds the same
draws on both netlists.
