* lna_core: the drawn core of dilnac, cg_pair + ng_mirror + cs_pair (the layout cell)
* The PMOS mirror units of cg_pair and ng_mirror share one common-centroid
* array in the layout, so the three blocks are one drawn cell. s5p/s5n and
* s6p/s6n are the sources of M5 and M6 of each half, brought out so that
* a bench reads I5 and I6 at a port (DR14); cells/lna.spice joins them to
* vss and vdd.
.subckt lna_core vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n
xcg vdd vss inp inn vbcg gp gn cg_pair
xng vdd vss gp gn outp outn cmo ng_mirror
xcs vdd vss inp inn outp outn vb5 vctl s5p s5n s6p s6n cs_pair
.ends lna_core
