* ng_mirror: N_G = 3 output mirrors, rppd loads and output common-mode capacitor, dilnac
.subckt ng_mirror vdd vss gp gn outp outn cmo en_s2b en_s3b h4g_s2 h4g_s3
* Three slices a half, each four units like M2 (N_G = 12/4 = 3), each unit a
* separate instance with its own mismatch draw; gain steps switch slices (DR9).
* Each unit's source resistor is bypassed by 0.73 pF (a 10.7 x 45.25 um MIM, top plate
* on vdd, drawn over the unit in the array: the area of 22 x 22 um within 0.04 %; the
* width keeps its Metal5 plate, wider than 10 um, 0.7 um from the next tile's, M5.f), a zero at
* 1/(2 pi R Cb) = 0.75 GHz that cancels the gp pole (about 1.1 GHz: the
* degenerated diodes' 5.5 mS against 0.9 pF) so the copied current stays flat
* to 860 MHz; both track R. M2 stays fully degenerated, so the mirror's noise
* at the diode keeps its 4kT/R (doc/notes/gain-droop.md).
* Headers xh4: each unit's series switch (as M2's and M3's in cg_pair),
* between its source resistor and vdd. Slice 1's are always on (gate on vss);
* slices 2 and 3 follow h4g_s2 and h4g_s3, which lna_core makes from the
* enable and the move pulse and slows to about 0.3 us through a resistor, so
* that the CM loop follows the slice's M4 current (DR18): high (3 slices)
* N_G = 3, mid 2, low 1. An off unit's source floats below its resistor, its
* gate still on gp (DR25). The dummy loads below stay on en_s2b and en_s3b.
* M4p: I4 = N_G I1, about 4.8 mA into outp.
xm4p_s1_1 outp gp s4p_s1_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_1 vdd s4p_s1_1 cap_cmim w=10.7u l=45.25u
xr4p_s1_1 s4p_s1_1 h4p_s1_1 vss rppd w=2u l=2.2u
xh4p_s1_1 h4p_s1_1 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s1_2 outp gp s4p_s1_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_2 vdd s4p_s1_2 cap_cmim w=10.7u l=45.25u
xr4p_s1_2 s4p_s1_2 h4p_s1_2 vss rppd w=2u l=2.2u
xh4p_s1_2 h4p_s1_2 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s1_3 outp gp s4p_s1_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_3 vdd s4p_s1_3 cap_cmim w=10.7u l=45.25u
xr4p_s1_3 s4p_s1_3 h4p_s1_3 vss rppd w=2u l=2.2u
xh4p_s1_3 h4p_s1_3 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s1_4 outp gp s4p_s1_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_4 vdd s4p_s1_4 cap_cmim w=10.7u l=45.25u
xr4p_s1_4 s4p_s1_4 h4p_s1_4 vss rppd w=2u l=2.2u
xh4p_s1_4 h4p_s1_4 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s2_1 outp gp s4p_s2_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_1 vdd s4p_s2_1 cap_cmim w=10.7u l=45.25u
xr4p_s2_1 s4p_s2_1 h4p_s2_1 vss rppd w=2u l=2.2u
xh4p_s2_1 h4p_s2_1 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s2_2 outp gp s4p_s2_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_2 vdd s4p_s2_2 cap_cmim w=10.7u l=45.25u
xr4p_s2_2 s4p_s2_2 h4p_s2_2 vss rppd w=2u l=2.2u
xh4p_s2_2 h4p_s2_2 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s2_3 outp gp s4p_s2_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_3 vdd s4p_s2_3 cap_cmim w=10.7u l=45.25u
xr4p_s2_3 s4p_s2_3 h4p_s2_3 vss rppd w=2u l=2.2u
xh4p_s2_3 h4p_s2_3 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s2_4 outp gp s4p_s2_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_4 vdd s4p_s2_4 cap_cmim w=10.7u l=45.25u
xr4p_s2_4 s4p_s2_4 h4p_s2_4 vss rppd w=2u l=2.2u
xh4p_s2_4 h4p_s2_4 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s3_1 outp gp s4p_s3_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_1 vdd s4p_s3_1 cap_cmim w=10.7u l=45.25u
xr4p_s3_1 s4p_s3_1 h4p_s3_1 vss rppd w=2u l=2.2u
xh4p_s3_1 h4p_s3_1 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s3_2 outp gp s4p_s3_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_2 vdd s4p_s3_2 cap_cmim w=10.7u l=45.25u
xr4p_s3_2 s4p_s3_2 h4p_s3_2 vss rppd w=2u l=2.2u
xh4p_s3_2 h4p_s3_2 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s3_3 outp gp s4p_s3_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_3 vdd s4p_s3_3 cap_cmim w=10.7u l=45.25u
xr4p_s3_3 s4p_s3_3 h4p_s3_3 vss rppd w=2u l=2.2u
xh4p_s3_3 h4p_s3_3 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4p_s3_4 outp gp s4p_s3_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_4 vdd s4p_s3_4 cap_cmim w=10.7u l=45.25u
xr4p_s3_4 s4p_s3_4 h4p_s3_4 vss rppd w=2u l=2.2u
xh4p_s3_4 h4p_s3_4 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
* M4n: I4 = N_G I1, about 4.8 mA into outn.
xm4n_s1_1 outn gn s4n_s1_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_1 vdd s4n_s1_1 cap_cmim w=10.7u l=45.25u
xr4n_s1_1 s4n_s1_1 h4n_s1_1 vss rppd w=2u l=2.2u
xh4n_s1_1 h4n_s1_1 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s1_2 outn gn s4n_s1_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_2 vdd s4n_s1_2 cap_cmim w=10.7u l=45.25u
xr4n_s1_2 s4n_s1_2 h4n_s1_2 vss rppd w=2u l=2.2u
xh4n_s1_2 h4n_s1_2 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s1_3 outn gn s4n_s1_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_3 vdd s4n_s1_3 cap_cmim w=10.7u l=45.25u
xr4n_s1_3 s4n_s1_3 h4n_s1_3 vss rppd w=2u l=2.2u
xh4n_s1_3 h4n_s1_3 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s1_4 outn gn s4n_s1_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_4 vdd s4n_s1_4 cap_cmim w=10.7u l=45.25u
xr4n_s1_4 s4n_s1_4 h4n_s1_4 vss rppd w=2u l=2.2u
xh4n_s1_4 h4n_s1_4 vss vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s2_1 outn gn s4n_s2_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_1 vdd s4n_s2_1 cap_cmim w=10.7u l=45.25u
xr4n_s2_1 s4n_s2_1 h4n_s2_1 vss rppd w=2u l=2.2u
xh4n_s2_1 h4n_s2_1 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s2_2 outn gn s4n_s2_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_2 vdd s4n_s2_2 cap_cmim w=10.7u l=45.25u
xr4n_s2_2 s4n_s2_2 h4n_s2_2 vss rppd w=2u l=2.2u
xh4n_s2_2 h4n_s2_2 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s2_3 outn gn s4n_s2_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_3 vdd s4n_s2_3 cap_cmim w=10.7u l=45.25u
xr4n_s2_3 s4n_s2_3 h4n_s2_3 vss rppd w=2u l=2.2u
xh4n_s2_3 h4n_s2_3 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s2_4 outn gn s4n_s2_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_4 vdd s4n_s2_4 cap_cmim w=10.7u l=45.25u
xr4n_s2_4 s4n_s2_4 h4n_s2_4 vss rppd w=2u l=2.2u
xh4n_s2_4 h4n_s2_4 h4g_s2 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s3_1 outn gn s4n_s3_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_1 vdd s4n_s3_1 cap_cmim w=10.7u l=45.25u
xr4n_s3_1 s4n_s3_1 h4n_s3_1 vss rppd w=2u l=2.2u
xh4n_s3_1 h4n_s3_1 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s3_2 outn gn s4n_s3_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_2 vdd s4n_s3_2 cap_cmim w=10.7u l=45.25u
xr4n_s3_2 s4n_s3_2 h4n_s3_2 vss rppd w=2u l=2.2u
xh4n_s3_2 h4n_s3_2 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s3_3 outn gn s4n_s3_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_3 vdd s4n_s3_3 cap_cmim w=10.7u l=45.25u
xr4n_s3_3 s4n_s3_3 h4n_s3_3 vss rppd w=2u l=2.2u
xh4n_s3_3 h4n_s3_3 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm4n_s3_4 outn gn s4n_s3_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_4 vdd s4n_s3_4 cap_cmim w=10.7u l=45.25u
xr4n_s3_4 s4n_s3_4 h4n_s3_4 vss rppd w=2u l=2.2u
xh4n_s3_4 h4n_s3_4 h4g_s3 vdd vdd sg13_lv_pmos w=300u l=0.13u ng=20
* R_L: about 55 ohm; R_L || r_o about 50 ohm a half, gain 2 gm1 N_G R_L'.
* rppd 10 um wide (DR6: a narrow pair mismatches too much for IIP2).
xrlp outp cmo vss rppd w=10u l=2.6u
xrln outn cmo vss rppd w=10u l=2.6u
* Dummy loads of slices 2 and 3: M5's output resistance (gm5/gds5 about 12 at
* L = 0.13 um) is most of the load's r_o, about 190 ohm a half with three
* slices on against R_L's 75 ohm, so an off slice raised R_L || r_o and the
* gain steps fell 0.9-1.1 dB short of 20 log(3/2) and 20 log 2
* (doc/notes/gain-step-ro.md). Each off slice is replaced by a resistor of
* its r_o (about 560 ohm a half): 2 x 510 ohm between outp and outn through
* an NMOS in the middle (about 100 ohm at 40 um, its source at the output
* common mode), on with its slice's complement. The switch sits at the
* differential virtual ground, so its capacitance loads the common mode only.
xrxp_s2 outp xp_s2 vss rppd w=2u l=3.6u
xsx_s2 xp_s2 en_s2b xn_s2 vss sg13_lv_nmos w=40u l=0.13u ng=8
xrxn_s2 outn xn_s2 vss rppd w=2u l=3.6u
xrxp_s3 outp xp_s3 vss rppd w=2u l=3.6u
xsx_s3 xn_s3 en_s3b xp_s3 vss sg13_lv_nmos w=40u l=0.13u ng=8
xrxn_s3 outn xn_s3 vss rppd w=2u l=3.6u
* C_cm: 10 pF, grounds cmo at RF so the common mode sees about the
* differential load at 450 MHz. Two MIMs of 58 x 58 um: the kit allows
* 5625 um2 a MIM device (MIM.g).
xccm_1 cmo vss cap_cmim w=58u l=58u
xccm_2 cmo vss cap_cmim w=58u l=58u
.ends ng_mirror
