* lna_core: the drawn core of dilnac, cg_pair + ng_mirror + cs_pair (the layout cell)
* The PMOS mirror units of cg_pair and ng_mirror share one common-centroid
* array in the layout, so the three blocks are one drawn cell. s5p/s5n and
* s6p/s6n are the sources of M5 and M6 of each half, brought out so that
* a bench reads I5 and I6 at a port (DR14); cells/lna.spice joins them to
* vss and vdd.
* Gain modes (DR9): en_s2 and en_s3 (logic levels at vdd, 1 = slice on)
* switch slices 2 and 3 of M4, M5 and M6 together: high (both on, N_G = 3),
* mid (en_s2 alone, N_G = 2), low (neither, N_G = 1); slice 3 is on only
* with slice 2. chg_s2 and chg_s3 are the shunt pulses across that slice's
* Rb at each move (DR18). M1, M2 and M3 never switch, so the match holds.
.subckt lna_core vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n en_s2 en_s3 chg_s2 chg_s3
xcg vdd vss inp inn vbcg gp gn cg_pair
xng vdd vss gp gn outp outn cmo en_s2b en_s3b ng_mirror
xcs vdd vss inp inn outp outn vb5 vctl s5p s5n s6p s6n en_s2 en_s3 en_s2b en_s3b chg_s2 chg_s3 cs_pair
* The enables' complements, made here: each inverter drives its slice's ten
* 300 um headers (about 4 pF of gate) and two vss switches; 10 um / 20 um
* switch that in about 1 ns, and load the enable (1 kohm from the control
* block) with about 40 fF.
xinv2n en_s2b en_s2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xinv2p en_s2b en_s2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xinv3n en_s3b en_s3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xinv3p en_s3b en_s3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
.ends lna_core
