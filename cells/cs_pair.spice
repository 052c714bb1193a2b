* cs_pair: noise-cancelling common-source pair with coupling, bias and CM sources, dilnac
.subckt cs_pair vdd vss inp inn outp outn vb5 vctl s5p s5n s6p s6n en_s2b en_s3b h6g_s2 h6g_s3
* s5p/s5n, s6p/s6n: the sources of M5 and M6 of each half, ports so that a
* bench reads I5 and I6 through the level above (joined to vss and vdd there).
* Three slices of M5 and M6 a half, matching ng_mirror's (DR9), each a
* separate instance.
* Each slice of M5 has its own share of C5, Rb and C_N, so that its
* switches sit at the DC end of its Rb and none is in the RF path (a switch
* in M5's source would need Ron gm5 <= 0.02, under 1 ohm):
* C5: 2.45 pF a slice (7.35 pF a half), couples the pin to the slice's gate;
* with C_N cancelling Cgd5's Miller part the divider v(g5)/v(in) must stay
* >= 0.9 at 860 MHz (DR3).
* Rb: 116 kohm a slice (38.6 kohm a half as before), rppd 0.5 um wide, six
* runs of 37.4 um (b = 5 bends): 1 um wide, its capacitance to the substrate
* (about 30 fF a slice at the gate end, through C5 onto the pin) added 90 fF
* to each pin; Rb (C5 + Cg5) keeps its corner near 0.5 MHz in every slice.
* 20 kohm a half made Rb's noise at 48 MHz 0.2 of F-1.
* C_N: 0.127 pF a slice (0.38 pF a half), gate to the other half's output,
* which swings against the gate: it cancels Cgd5's Miller capacitance (DR3).
* Swept at tt with ideal bias: 0.25 pF a half gave a divider of 0.87, 0.38 pF
* about 0.95, and 0.43 pF over-neutralised.
* Slice switches at Rb's DC end b5: xsb passes vb5, a PMOS 8 um on en's
* complement (2.8 kohm at tt, 10 kohm at ss and -20 C, where vb5 = 0.58 V left
* an NMOS with its gate at vdd 0.5 V of drive and 0.3 Mohm for 2 um, so
* that Rb (C5 + Cg5) became 1.1 us and the bias settled in 6.8 us at ss_cold,
* doc/notes/pass-switch.md); xsd (NMOS, gate en's complement) pulls b5 to vss,
* so an off slice's gate sits at 0 V. A slice's M5 turns on and off through
* its Rb alone, Rb (C5 + Cg5) = 0.4 us, slow enough for the CM loop to follow
* (DR18, doc/notes/modestep.md): xsd is a weak sink, 0.15 um / 10 um (about
* 1 uA), so that the gate falls as a ramp of about 0.4 V/us, not from the
* top of an RC decay at Rb's 1.5 V/us, whose first 20 ns moved the output
* common mode by 32-45 mV. No shunt across Rb: a fast gate left M5 and the
* headers to be timed against each other to a nanosecond (the shunt of
* DR18's first fix, 320 mV). Slice 1 is always on: its switches are drawn
* alike, their gates tied (pass on, pull off; slice 1's pass PMOS on vss),
* so every slice sees the same devices.
xc5p_s1 inp g5p_s1 cap_cmim w=40.4u l=40.4u
xrbp_s1 g5p_s1 b5p_s1 vss rppd w=0.5u l=37.4u b=5
xcnp_s1 g5p_s1 outn cap_cmim w=9.2u l=9.2u
xsbp_s1 b5p_s1 vss vb5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsdp_s1 b5p_s1 vss vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xc5p_s2 inp g5p_s2 cap_cmim w=40.4u l=40.4u
xrbp_s2 g5p_s2 b5p_s2 vss rppd w=0.5u l=37.4u b=5
xcnp_s2 g5p_s2 outn cap_cmim w=9.2u l=9.2u
xsbp_s2 b5p_s2 en_s2b vb5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsdp_s2 b5p_s2 en_s2b vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xc5p_s3 inp g5p_s3 cap_cmim w=40.4u l=40.4u
xrbp_s3 g5p_s3 b5p_s3 vss rppd w=0.5u l=37.4u b=5
xcnp_s3 g5p_s3 outn cap_cmim w=9.2u l=9.2u
xsbp_s3 b5p_s3 en_s3b vb5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsdp_s3 b5p_s3 en_s3b vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xc5n_s1 inn g5n_s1 cap_cmim w=40.4u l=40.4u
xrbn_s1 g5n_s1 b5n_s1 vss rppd w=0.5u l=37.4u b=5
xcnn_s1 g5n_s1 outp cap_cmim w=9.2u l=9.2u
xsbn_s1 b5n_s1 vss vb5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsdn_s1 b5n_s1 vss vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xc5n_s2 inn g5n_s2 cap_cmim w=40.4u l=40.4u
xrbn_s2 g5n_s2 b5n_s2 vss rppd w=0.5u l=37.4u b=5
xcnn_s2 g5n_s2 outp cap_cmim w=9.2u l=9.2u
xsbn_s2 b5n_s2 en_s2b vb5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsdn_s2 b5n_s2 en_s2b vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xc5n_s3 inn g5n_s3 cap_cmim w=40.4u l=40.4u
xrbn_s3 g5n_s3 b5n_s3 vss rppd w=0.5u l=37.4u b=5
xcnn_s3 g5n_s3 outp cap_cmim w=9.2u l=9.2u
xsbn_s3 b5n_s3 en_s3b vb5 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xsdn_s3 b5n_s3 en_s3b vss vss sg13_lv_nmos w=0.15u l=10u ng=1
* M5: gm5 = gm1 N_G = 80 mS (noise and distortion cancelling), I5 about
* 6 mA, gm/I about 13; three slices of 216 um / 0.13 um, each slice (its own gate g5_sN) eight
* instances of 27 um: the kit draws dL once per instance, and a 2 nm dL on
* a whole slice alone held IIP2 to +51 dBm (doc/notes/iip2-mismatch.md).
* L stays minimal: a longer M5 needs more width and gate capacitance,
* which C5 puts on the pin (S11).
* Fingers of 6.75 um, as in the bias block's replica xm5r (13.5 um, 2 fingers),
* so that I5 follows the replica at every corner; 5.4 um fingers lowered I5 by
* 6 % and I6 = I5 - I4 with it (doc/notes/cm-source-range.md).
xm5p_s1_1 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_2 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_3 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_4 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_5 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_6 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_7 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s1_8 outp g5p_s1 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_1 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_2 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_3 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_4 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_5 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_6 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_7 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s2_8 outp g5p_s2 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_1 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_2 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_3 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_4 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_5 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_6 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_7 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5p_s3_8 outp g5p_s3 s5p vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_1 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_2 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_3 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_4 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_5 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_6 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_7 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s1_8 outn g5n_s1 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_1 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_2 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_3 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_4 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_5 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_6 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_7 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s2_8 outn g5n_s2 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_1 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_2 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_3 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_4 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_5 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_6 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_7 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
xm5n_s3_8 outn g5n_s3 s5n vss sg13_lv_nmos w=27u l=0.13u ng=4
* M6: PMOS source supplying I5 - I4 (about 1 mA, DR2), the CM loop's
* actuator; 36 um / 0.3 um a slice, low gm/I (Vsg about 0.75 V at 1.2 V)
* so its noise and load stay small and vctl sits mid-range: 0.2 V (ss_cold)
* to 0.66 V (ff_hot) with an ideal loop.
* Header xh6 of each slice, as every PMOS unit's (cg_pair, ng_mirror),
* between the slice's source h6 and the port s6: slice 1 always on, slices 2
* and 3 on h6g_s2 and h6g_s3, which lna_core makes from the enable and the
* move pulse: a slice's M6 is on for the whole of its move (DR18).
xm6p_s1 outp vctl h6p_s1 vdd sg13_lv_pmos w=36u l=0.3u ng=6
xh6p_s1 h6p_s1 vss s6p vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm6p_s2 outp vctl h6p_s2 vdd sg13_lv_pmos w=36u l=0.3u ng=6
xh6p_s2 h6p_s2 h6g_s2 s6p vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm6p_s3 outp vctl h6p_s3 vdd sg13_lv_pmos w=36u l=0.3u ng=6
xh6p_s3 h6p_s3 h6g_s3 s6p vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm6n_s1 outn vctl h6n_s1 vdd sg13_lv_pmos w=36u l=0.3u ng=6
xh6n_s1 h6n_s1 vss s6n vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm6n_s2 outn vctl h6n_s2 vdd sg13_lv_pmos w=36u l=0.3u ng=6
xh6n_s2 h6n_s2 h6g_s2 s6n vdd sg13_lv_pmos w=300u l=0.13u ng=20
xm6n_s3 outn vctl h6n_s3 vdd sg13_lv_pmos w=36u l=0.3u ng=6
xh6n_s3 h6n_s3 h6g_s3 s6n vdd sg13_lv_pmos w=300u l=0.13u ng=20
.ends cs_pair
