# Seed k drew other mismatch on the extracted core (DR15)

**Symptom.** `signoff sim signoff/dilnac.toml ac --corner tt --samples 2
--seed 5`, once with `--schematic` and once on the extracted core
(build/pex/lna_core.spice as first merged by layout/merge.py): the bias
block's devices drew the same on both, but every device of the core drew
other values. I4/I2 of the p half in draw 2: 2.911 on the schematic, 2.953
on the extraction; one M1 instance's current differed by 3 %.

**Cause.** The first merge gave each merged MOS instance its drawn diffusion
(ad, as, pd, ps summed from Magic's fingers). The kit's mismatch subcircuit
(sg13g2_moslv_mod_mismatch.lib) holds its device line in three branches of
`.if` (as = 0 with ng odd, as = 0 with ng even, as given), each with its own
`agauss` calls, and ngspice's random stream gives each branch's calls other
numbers: with as given, the same instance at the same place in the netlist
takes other draws. Found by running the core alone (ideal bias, ngspice
directly on the signoff run's header) with the merged netlist as written,
without ad/as/pd/ps, and without its wiring capacitors: only the variant
without ad/as/pd/ps drew as the schematic.

**Fix.** The merged instances carry w, l and ng only, as in the schematic,
and the kit computes their diffusion from w, ng and its z1, z2. The kit's
PCells draw exactly that diffusion: merge.py sums Magic's per-finger areas
over each group of fingers on the same nets and compares them with the
kit's formula (42 groups, ratio 1.0000 each; it stops if one is off by more
than 1 %). Test: tests/test_extracted_draws.py runs two draws at tt on both
netlists; I4/I2 of each half agrees within 0.02 % (it agrees within 0.003 %),
while the two draws differ by about 0.2 %.
