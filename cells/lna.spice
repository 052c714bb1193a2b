* lna: dilnac top level, the drawn core, the bias and the CM amplifier wired
.subckt lna vdd vss inp inn outp outn
xbias vdd vss vbcg vb5 vbp vcmref bias
xcore vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n lna_core
xcmfb vdd vss cmo vcmref vbp vctl cmfb
* Ammeters (0 V) where the core's M5 and M6 sources join the rails, so that
* a bench reads I5 and I6 of each half at the core's ports (DR14).
vi5p s5p vss 0
vi5n s5n vss 0
vi6p vdd s6p 0
vi6n vdd s6n 0
.ends lna
