* lna: dilnac top level, the drawn core, the bias and the CM amplifier wired
.subckt lna vdd vss inp inn outp outn en_s2 en_s3 chg_s2 chg_s3
* en_s2, en_s3, chg_s2, chg_s3: the gain-mode controls of the core (lna_core),
* logic levels at vdd from the control block
xbias vdd vss vbcg vb5 vbp vcmref bias
xcore vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n en_s2 en_s3 chg_s2 chg_s3 lna_core
xcmfb vdd vss cmo vcmref vbp vctl cmfb
* Ammeters (0 V) where the core's M5 and M6 sources join the rails, so that
* a bench reads I5 and I6 of each half at the core's ports (DR14).
vi5p s5p vss 0
vi5n s5n vss 0
vi6p vdd s6p 0
vi6n vdd s6n 0
* Wire loads: ESTIMATES of the wires between the drawn core and the blocks
* not yet drawn (bias, cmfb) or the pins, to the substrate; the wiring
* inside the core comes from its extraction (build/pex/lna_core.spice), and
* none sits inside a cell that LVS compares (DR16). About 0.1 fF/um of a
* 1 um Metal3/4 track. inp/inn: 100 um from the pad's edge to the core's
* trunks; outp/outn: 100 um to the PGA's edge; cmo and vctl: 100 um each to
* the CM amplifier; vbcg and vb5: 150 um from the bias block.
cwip  inp  vss 10f
cwin  inn  vss 10f
cwop  outp vss 10f
cwon  outn vss 10f
cwcm  cmo  vss 10f
cwct  vctl vss 10f
cwbc  vbcg vss 15f
cwb5  vb5  vss 15f
.ends lna
