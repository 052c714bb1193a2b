* cs_pair: noise-cancelling common-source pair with coupling, bias and CM sources, dilnac
.subckt cs_pair vdd vss inp inn outp outn vb5 vctl s5p s5n s6p s6n
* s5p/s5n, s6p/s6n: the sources of M5 and M6 of each half, ports so that a
* bench reads I5 and I6 through the level above (joined to vss and vdd there).
* Three slices of M5 and M6 a half, matching ng_mirror's (DR9), each a
* separate instance.
* C5: 7.35 pF, couples the pin to M5's gate; with C_N cancelling Cgd5's
* Miller part the divider v(g5)/v(in) must stay >= 0.9 at 860 MHz (DR3).
xc5p inp g5p cap_cmim w=70u l=70u
xc5n inn g5n cap_cmim w=70u l=70u
* Rb: about 40 kohm, feeds vb5 to the gate; Rb (C5+Cg5) corner about 0.5 MHz,
* loads the pin by about 0.1 %. 20 kohm made Rb's noise at 48 MHz 0.2 of F-1.
xrbp g5p vb5 vss rppd w=1u l=150u
xrbn g5n vb5 vss rppd w=1u l=150u
* C_N: 0.38 pF, gate of one half to the other half's output, which swings
* against the gate: it cancels Cgd5's Miller capacitance (DR3). Swept at tt
* with ideal bias: 0.25 pF gave a divider of 0.87, 0.38 pF about 0.95, and
* 0.43 pF over-neutralised (divider above 1 at 48 MHz).
xcnp g5p outn cap_cmim w=16u l=16u
xcnn g5n outp cap_cmim w=16u l=16u
* M5: gm5 = gm1 N_G = 80 mS (noise and distortion cancelling), I5 about
* 6 mA, gm/I about 13; three slices of 216 um / 0.13 um, each slice eight
* instances of 27 um: the kit draws dL once per instance, and a 2 nm dL on
* a whole slice alone held IIP2 to +51 dBm (doc/notes/iip2-mismatch.md).
* L stays minimal: a longer M5 needs more width and gate capacitance,
* which C5 puts on the pin (S11).
* Fingers of 6.75 um, as in the bias block's replica xm5r (13.5 um, 2 fingers),
* so that I5 follows the replica at every corner; 5.4 um fingers lowered I5 by
* 6 % and I6 = I5 - I4 with it (doc/notes/cm-source-range.md).
xm5p_s1_1 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_2 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_3 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_4 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_5 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_6 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_7 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_8 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_1 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_2 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_3 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_4 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_5 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_6 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_7 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_8 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_1 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_2 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_3 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_4 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_5 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_6 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_7 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_8 outp g5p s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_1 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_2 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_3 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_4 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_5 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_6 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_7 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_8 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_1 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_2 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_3 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_4 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_5 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_6 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_7 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_8 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_1 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_2 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_3 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_4 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_5 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_6 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_7 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_8 outn g5n s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
* M6: PMOS source supplying I5 - I4 (about 1 mA, DR2), the CM loop's
* actuator; 36 um / 0.3 um a slice, low gm/I (Vsg about 0.75 V at 1.2 V)
* so its noise and load stay small and vctl sits mid-range: 0.2 V (ss_cold)
* to 0.66 V (ff_hot) with an ideal loop.
xm6p_s1 outp vctl s6p vdd sg13_lv_pmos w=36u l=0.3u ng=6
xm6p_s2 outp vctl s6p vdd sg13_lv_pmos w=36u l=0.3u ng=6
xm6p_s3 outp vctl s6p vdd sg13_lv_pmos w=36u l=0.3u ng=6
xm6n_s1 outn vctl s6n vdd sg13_lv_pmos w=36u l=0.3u ng=6
xm6n_s2 outn vctl s6n vdd sg13_lv_pmos w=36u l=0.3u ng=6
xm6n_s3 outn vctl s6n vdd sg13_lv_pmos w=36u l=0.3u ng=6
.ends cs_pair
