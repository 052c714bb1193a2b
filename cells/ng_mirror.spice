* ng_mirror: N_G = 3 output mirrors, rppd loads and output common-mode capacitor, dilnac
.subckt ng_mirror vdd vss gp gn outp outn cmo
* Three slices a half, each four units like M2 (N_G = 12/4 = 3), each unit a
* separate instance with its own mismatch draw; gain steps switch slices (DR9).
* Each unit's source resistor is bypassed by 0.73 pF (an 11 x 44 um MIM, top plate
* on vdd, drawn over the unit in the array: same area as 22 x 22 um), a zero at
* 1/(2 pi R Cb) = 0.75 GHz that cancels the gp pole (about 1.1 GHz: the
* degenerated diodes' 5.5 mS against 0.9 pF) so the copied current stays flat
* to 860 MHz; both track R. M2 stays fully degenerated, so the mirror's noise
* at the diode keeps its 4kT/R (doc/notes/gain-droop.md).
* M4p: I4 = N_G I1, about 4.8 mA into outp.
xm4p_s1_1 outp gp s4p_s1_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_1 vdd s4p_s1_1 cap_cmim w=11u l=44u
xr4p_s1_1 s4p_s1_1 vdd vss rppd w=2u l=2.2u
xm4p_s1_2 outp gp s4p_s1_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_2 vdd s4p_s1_2 cap_cmim w=11u l=44u
xr4p_s1_2 s4p_s1_2 vdd vss rppd w=2u l=2.2u
xm4p_s1_3 outp gp s4p_s1_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_3 vdd s4p_s1_3 cap_cmim w=11u l=44u
xr4p_s1_3 s4p_s1_3 vdd vss rppd w=2u l=2.2u
xm4p_s1_4 outp gp s4p_s1_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s1_4 vdd s4p_s1_4 cap_cmim w=11u l=44u
xr4p_s1_4 s4p_s1_4 vdd vss rppd w=2u l=2.2u
xm4p_s2_1 outp gp s4p_s2_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_1 vdd s4p_s2_1 cap_cmim w=11u l=44u
xr4p_s2_1 s4p_s2_1 vdd vss rppd w=2u l=2.2u
xm4p_s2_2 outp gp s4p_s2_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_2 vdd s4p_s2_2 cap_cmim w=11u l=44u
xr4p_s2_2 s4p_s2_2 vdd vss rppd w=2u l=2.2u
xm4p_s2_3 outp gp s4p_s2_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_3 vdd s4p_s2_3 cap_cmim w=11u l=44u
xr4p_s2_3 s4p_s2_3 vdd vss rppd w=2u l=2.2u
xm4p_s2_4 outp gp s4p_s2_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s2_4 vdd s4p_s2_4 cap_cmim w=11u l=44u
xr4p_s2_4 s4p_s2_4 vdd vss rppd w=2u l=2.2u
xm4p_s3_1 outp gp s4p_s3_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_1 vdd s4p_s3_1 cap_cmim w=11u l=44u
xr4p_s3_1 s4p_s3_1 vdd vss rppd w=2u l=2.2u
xm4p_s3_2 outp gp s4p_s3_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_2 vdd s4p_s3_2 cap_cmim w=11u l=44u
xr4p_s3_2 s4p_s3_2 vdd vss rppd w=2u l=2.2u
xm4p_s3_3 outp gp s4p_s3_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_3 vdd s4p_s3_3 cap_cmim w=11u l=44u
xr4p_s3_3 s4p_s3_3 vdd vss rppd w=2u l=2.2u
xm4p_s3_4 outp gp s4p_s3_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4p_s3_4 vdd s4p_s3_4 cap_cmim w=11u l=44u
xr4p_s3_4 s4p_s3_4 vdd vss rppd w=2u l=2.2u
* M4n: I4 = N_G I1, about 4.8 mA into outn.
xm4n_s1_1 outn gn s4n_s1_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_1 vdd s4n_s1_1 cap_cmim w=11u l=44u
xr4n_s1_1 s4n_s1_1 vdd vss rppd w=2u l=2.2u
xm4n_s1_2 outn gn s4n_s1_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_2 vdd s4n_s1_2 cap_cmim w=11u l=44u
xr4n_s1_2 s4n_s1_2 vdd vss rppd w=2u l=2.2u
xm4n_s1_3 outn gn s4n_s1_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_3 vdd s4n_s1_3 cap_cmim w=11u l=44u
xr4n_s1_3 s4n_s1_3 vdd vss rppd w=2u l=2.2u
xm4n_s1_4 outn gn s4n_s1_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s1_4 vdd s4n_s1_4 cap_cmim w=11u l=44u
xr4n_s1_4 s4n_s1_4 vdd vss rppd w=2u l=2.2u
xm4n_s2_1 outn gn s4n_s2_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_1 vdd s4n_s2_1 cap_cmim w=11u l=44u
xr4n_s2_1 s4n_s2_1 vdd vss rppd w=2u l=2.2u
xm4n_s2_2 outn gn s4n_s2_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_2 vdd s4n_s2_2 cap_cmim w=11u l=44u
xr4n_s2_2 s4n_s2_2 vdd vss rppd w=2u l=2.2u
xm4n_s2_3 outn gn s4n_s2_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_3 vdd s4n_s2_3 cap_cmim w=11u l=44u
xr4n_s2_3 s4n_s2_3 vdd vss rppd w=2u l=2.2u
xm4n_s2_4 outn gn s4n_s2_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s2_4 vdd s4n_s2_4 cap_cmim w=11u l=44u
xr4n_s2_4 s4n_s2_4 vdd vss rppd w=2u l=2.2u
xm4n_s3_1 outn gn s4n_s3_1 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_1 vdd s4n_s3_1 cap_cmim w=11u l=44u
xr4n_s3_1 s4n_s3_1 vdd vss rppd w=2u l=2.2u
xm4n_s3_2 outn gn s4n_s3_2 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_2 vdd s4n_s3_2 cap_cmim w=11u l=44u
xr4n_s3_2 s4n_s3_2 vdd vss rppd w=2u l=2.2u
xm4n_s3_3 outn gn s4n_s3_3 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_3 vdd s4n_s3_3 cap_cmim w=11u l=44u
xr4n_s3_3 s4n_s3_3 vdd vss rppd w=2u l=2.2u
xm4n_s3_4 outn gn s4n_s3_4 vdd sg13_lv_pmos w=28u l=0.13u ng=10
xcb4n_s3_4 vdd s4n_s3_4 cap_cmim w=11u l=44u
xr4n_s3_4 s4n_s3_4 vdd vss rppd w=2u l=2.2u
* R_L: about 55 ohm; R_L || r_o about 50 ohm a half, gain 2 gm1 N_G R_L'.
* rppd 10 um wide (DR6: a narrow pair mismatches too much for IIP2).
xrlp outp cmo vss rppd w=10u l=2.6u
xrln outn cmo vss rppd w=10u l=2.6u
* C_cm: 10 pF, grounds cmo at RF so the common mode sees about the
* differential load at 450 MHz. Two MIMs of 58 x 58 um: the kit allows
* 5625 um2 a MIM device (MIM.g).
xccm_1 cmo vss cap_cmim w=58u l=58u
xccm_2 cmo vss cap_cmim w=58u l=58u
.ends ng_mirror
