* lna_core: the drawn core of dilnac, cg_pair + ng_mirror + cs_pair (the layout cell)
* The PMOS mirror units of cg_pair and ng_mirror share one common-centroid
* array in the layout, so the three blocks are one drawn cell. s5p/s5n and
* s6p/s6n are the sources of M5 and M6 of each half, brought out so that
* a bench reads I5 and I6 at a port (DR14); cells/lna.spice joins them to
* vss and vdd.
* Gain modes (DR9): en_s2 and en_s3 (logic levels at vdd, 1 = slice on)
* switch slices 2 and 3 of M4, M5 and M6: high (both on, N_G = 3), mid
* (en_s2 alone, N_G = 2), low (neither, N_G = 1); slice 3 is on only with
* slice 2. chg_s2 and chg_s3 are the move pulses: the control block raises a
* slice's chg a whole number of clocks before it flips that slice's en and
* drops it a whole number of clocks after, so that each move passes three
* states of (en, chg), and the slice's three currents move one at a time in
* the order that the CM loop can absorb (DR18, doc/notes/modestep.md):
*   (0,0) off; (0,1) M6 on; (1,1) M6 and M5 on; (1,0) M6, M5 and M4 on.
* On: M6 first (0.3 mA), then M5 through its Rb (about 1.7 mA a half, which
* the loop meets by raising I6 of the slices on, now one more), then M4
* (about 1.4 mA, as the loop lowers I6 back). Off: the same states backwards.
* The loop can cut I6 only to zero, 0.37 mA a half in low mode, so M4 or M6
* leading M5 by more than that lifts the outputs (the 0.3 V of DR18); M5
* leading is absorbed by a larger I6. M1, M2 and M3 never switch, so the
* match holds.
.subckt lna_core vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n en_s2 en_s3 chg_s2 chg_s3
xcg vdd vss inp inn vbcg gp gn cg_pair
xng vdd vss gp gn outp outn cmo en_s2b en_s3b h4g_s2 h4g_s3 ng_mirror
xcs vdd vss inp inn outp outn vb5 vctl s5p s5n s6p s6n en_s2b en_s3b h6g_s2 h6g_s3 cs_pair
* Each slice's decoder: en's complement for M5's switches and the dummy
* loads; M6's headers on (h6g low) while en or chg: NOR; M4's headers on
* (h4g low) when en and not chg: NAND of en and chg's complement. Minimum
* logic: each gate drives one resistor or a few small gates.
* en's complement: xsb (8 um), xsd and the dummy-load switch (40 um), about
* 0.1 pF a slice.
xinv2n en_s2b en_s2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv2p en_s2b en_s2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xinv3n en_s3b en_s3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xinv3p en_s3b en_s3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xic2n chg_s2b chg_s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xic2p chg_s2b chg_s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xic3n chg_s3b chg_s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xic3p chg_s3b chg_s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnr2n1 h6d_s2 en_s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnr2n2 h6d_s2 chg_s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnr2p1 h6m_s2 en_s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnr2p2 h6d_s2 chg_s2 h6m_s2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnr3n1 h6d_s3 en_s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnr3n2 h6d_s3 chg_s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnr3p1 h6m_s3 en_s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnr3p2 h6d_s3 chg_s3 h6m_s3 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd2p1 h4d_s2 en_s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd2p2 h4d_s2 chg_s2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd2n1 h4d_s2 en_s2 h4m_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd2n2 h4m_s2 chg_s2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd3p1 h4d_s3 en_s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd3p2 h4d_s3 chg_s3b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnd3n1 h4d_s3 en_s3 h4m_s3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xnd3n2 h4m_s3 chg_s3b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* The headers' edges, slowed so that the loop (about 10 MHz) follows them:
* rhigh (1360 ohm/sq, 0.5 um wide). M4's eight headers a slice (about 3 pF
* of gate) through 101 kohm (16.7 um, one bend): about 0.3 us, off well within
* the control block's 32 clocks before en falls; M6's two (about 0.8 pF)
* through 152 kohm (two bends): about 0.12 us. With M6's headers switched in
* 2 ns the up-steps read 58 mV at tt; with 110 ns from chg to en (M4's
* through 200 kohm) the down-steps' M5 began to fall before M4 was off: 310 mV.
xrh4_s2 h4d_s2 h4g_s2 vss rhigh w=0.5u l=16.7u b=1
xrh6_s2 h6d_s2 h6g_s2 vss rhigh w=0.5u l=16.7u b=2
xrh4_s3 h4d_s3 h4g_s3 vss rhigh w=0.5u l=16.7u b=1
xrh6_s3 h6d_s3 h6g_s3 vss rhigh w=0.5u l=16.7u b=2
.ends lna_core
