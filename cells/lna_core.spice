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
* Wire loads: ESTIMATES from the floorplan, not extraction. TEMPORARY here, on
* the schematic only, while the benches move onto the core's ports: they
* break the core's LVS (DR16) and go when the layout is extracted. Wiring assumed: about 0.1 fF/um of
* length to the substrate for a 1 um metal 2/3 track, 0.03 fF/um between two
* parallel tracks 1 um apart.
* gp/gn: the diode's drain to the 17 unit gates of its half along the mirror
* array, about 400 um of track each, gp and gn side by side for 250 um and
* crossing the output buses of the other half.
cwgp  gp   vss 40f
cwgn  gn   vss 40f
cwgg  gp   gn  8f
cwgpo gp   outn 5f
cwgno gn   outp 5f
cwgpq gp   outp 5f
cwgnq gn   outn 5f
* outp/outn: 2 um buses, M4 array to M5, M6, R_L, C_N and the output pins,
* about 350 um each, 150 um of it side by side.
cwop  outp vss 50f
cwon  outn vss 50f
cwoo  outp outn 8f
* inp/inn: the pin's short path to M1's sources, C5 and M3's cascode (about
* 150 um of wide metal each), the two pins side by side for 100 um.
cwip  inp  vss 40f
cwin  inn  vss 40f
cwii  inp  inn 3f
* cmo: the R_L midpoint to C_cm and the CM amplifier's sense, about 200 um.
cwcm  cmo  vss 20f
.ends lna_core
