* bias: constant-gm beta-multiplier bias with start-up, dilnac
.subckt bias vdd vss vbcg vb5 vbp vcmref

*** Beta multiplier, K = 4, regulated by current comparison at vbcg.
* Scaled to 1/12.5 of M1 (136 uA a branch): at 1/50 the reference's own
* mismatch spread M1's current by 12.6 % (sigma, tt; the unit NMOS and the
* small PMOS loads most), past the operating point's +-30 % at the fast
* corners; four times the area halves it (doc/notes/bias-mismatch.md).
* A: unit NMOS = four instances of a 1/50 replica of M1 (5u fingers as M1;
*    dL is drawn per instance) under a 1/12.5 replica of M1's degenerated
*    PMOS diode load (4 x 28u with 300 ohm each -> 8.96u with 0.94 kohm), so
*    its Vds copies M1's drain at every supply and corner.
xpu   pu pu spu vdd sg13_lv_pmos w=8.96u l=0.13u ng=4
xrpu  spu vdd vss rppd w=4u l=14.4u
xmn1_1 pu vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xmn1_2 pu vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xmn1_3 pu vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xmn1_4 pu vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
* B: K = 4 times the unit, four separate instances of 40u with source
*    resistor; same PMOS load, so both NMOS drains follow vdd together.
*    R = 14u/8u rppd (about 460 ohm at tt) puts M1 at 1.6 mA at tt, which
*    centres the corners' currents in the operating point's +-30 %.
xpk   pk pk spk vdd sg13_lv_pmos w=8.96u l=0.13u ng=4
xrpk  spk vdd vss rppd w=4u l=14.4u
xmn2a pk vbcg ns  vss sg13_lv_nmos w=40u l=0.2u ng=8
xmn2b pk vbcg ns  vss sg13_lv_nmos w=40u l=0.2u ng=8
xmn2c pk vbcg ns  vss sg13_lv_nmos w=40u l=0.2u ng=8
xmn2d pk vbcg ns  vss sg13_lv_nmos w=40u l=0.2u ng=8
xrs   ns vss vss rppd w=8u l=14u
* C/D: vbcg is the comparison node: I_K is sourced into it (xpc), I_u is sunk from
*    it (xpd -> nm -> xnk). Above the operating point I_u > I_K pulls vbcg down,
*    below it I_K > I_u pushes it up. C and D are alike and their outputs (vbcg, nm)
*    sit within 0.12 V of each other, so their Vsd errors largely cancel.
xpc   vbcg pk spc vdd sg13_lv_pmos w=8.96u l=0.13u ng=4
xrpc  spc vdd vss rppd w=4u l=14.4u
xpd   nm pu spd vdd sg13_lv_pmos w=8.96u l=0.13u ng=4
xrpd  spd vdd vss rppd w=4u l=14.4u
xnm   nm nm vss vss sg13_lv_nmos w=15u l=1u ng=2
xnk   vbcg nm vss vss sg13_lv_nmos w=15u l=1u ng=2

*** vbcg: the loop node itself (gate of the replica that sits at M1's Vds).
* 10 pF to vss: holds it against M1's gates (~1 pF) and CG common-mode current;
* it is also the loop's dominant pole.
xccg  vbcg vss cap_cmim w=81.6u l=81.6u

*** Output reference: a 1/12.5 replica of M1 at vbcg (four instances like the
* unit, dL drawn per instance), drain on a long-L PMOS diode sized so pl sits
* near pu: carries 4 Iref, mirrors with L=1u. One 1/50 instance spread M5's
* current, and so I6 = I5 - I4, by half its range (doc/notes/bias-mismatch.md).
xnout_1 pl vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xnout_2 pl vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xnout_3 pl vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xnout_4 pl vbcg vss vss sg13_lv_nmos w=10u l=0.2u ng=2
xpl   pl pl vdd vdd sg13_lv_pmos w=32u l=1u ng=8

*** vb5: a replica of M5 at M5's own Vds (DR17). I6 = I5 - I4 is the small
* difference of two large currents: M5 must carry (1 + 0.21) N_G I1 at every
* corner, so its replica sits at the output common mode (vcmref), not at its
* Vgs, and is large enough that its own mismatch moves I6 little.
* xm5r_*: 16 instances of one M5 finger (6.75u/0.13u), 1/6 of a half's M5
*   (24 x 27u = 648u). Its threshold mismatch moves vb5 and so both halves'
*   I5: at 1/12 it alone gave I6 a sigma of 0.13 mA at tt (doc/notes/
*   i6-replica.md); 1/6 brings it near 0.09 mA. The kit's dL draw averages
*   over the 16 instances.
* xpf_*: its feed, eight units alike to xpu with their gates on pu (which
*   copies M1's drain): each copies M1's current / 12.5 with its drain at
*   the output common mode, as M4 copies M2's, so I5 follows I4's own
*   channel-length modulation; narrowed to 0.946 of xpu (W and R scaled
*   together) so that M5 = 6 x 8 x 0.946 I1/12.5 = 1.21 I4, about 0.96 mA.
xpf_1 d5r pu spf_1 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_1 spf_1 vdd vss rppd w=4u l=15.2u
xpf_2 d5r pu spf_2 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_2 spf_2 vdd vss rppd w=4u l=15.2u
xpf_3 d5r pu spf_3 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_3 spf_3 vdd vss rppd w=4u l=15.2u
xpf_4 d5r pu spf_4 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_4 spf_4 vdd vss rppd w=4u l=15.2u
xpf_5 d5r pu spf_5 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_5 spf_5 vdd vss rppd w=4u l=15.2u
xpf_6 d5r pu spf_6 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_6 spf_6 vdd vss rppd w=4u l=15.2u
xpf_7 d5r pu spf_7 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_7 spf_7 vdd vss rppd w=4u l=15.2u
xpf_8 d5r pu spf_8 vdd sg13_lv_pmos w=8.48u l=0.13u ng=4
xrpf_8 spf_8 vdd vss rppd w=4u l=15.2u
xm5r_1 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_2 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_3 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_4 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_5 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_6 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_7 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_8 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_9 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_10 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_11 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_12 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_13 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_14 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_15 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
xm5r_16 d5r vb5 vss vss sg13_lv_nmos w=6.75u l=0.13u ng=1
* Replica amplifier: holds d5r at vcmref by driving vb5. Sensed through
* matched 0.85 rppd dividers, as the CM amplifier's, so a PMOS input pair
* in weak inversion works down to ss_cold; the diode of its NMOS mirror on
* the d5r side, so a higher d5r raises vb5 (negative feedback through the
* replica). Loop gain about 0.85 x 40 x gm5r ro5r (about 10); vb5's MIM is
* the dominant pole, d5r (about 2 kohm) the second, near 0.5 GHz.
xra5  d5r  s5a  vss rppd w=1u l=115u
xrb5  s5a  vss  vss rppd w=1u l=654u
xrr5  vcmref s5r vss rppd w=1u l=115u
xrs5  s5r  vss  vss rppd w=1u l=654u
xcf5a d5r    s5a cap_cmim w=26u l=26u
xcf5r vcmref s5r cap_cmim w=26u l=26u
xmt5a ct5 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmt5b ct5 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xm5a  d5m s5a ct5 vdd sg13_lv_pmos w=40u l=1u ng=4
xm5b  vb5 s5r ct5 vdd sg13_lv_pmos w=40u l=1u ng=4
xm5c  d5m d5m vss vss sg13_lv_nmos w=12u l=4u ng=1
xm5d  vb5 d5m vss vss sg13_lv_nmos w=12u l=4u ng=1
xc5   vb5 vss cap_cmim w=44.7u l=44.7u

*** vbp: PMOS diode W=4u L=0.5u at about 20 uA (5u/8u of Iref);
* a matched W=4u L=0.5u tail unit copies that current at equal Vsd.
xmp6  nv pl vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xnv   nv nv vss vss sg13_lv_nmos w=2u l=1u ng=1
xmnp  vbp nv vss vss sg13_lv_nmos w=2u l=1u ng=1
xmpb  vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xcbp  vbp vdd cap_cmim w=25u l=25u

*** vcmref: 21 matched rppd units (about 2.4 k each, 24 uA at tt), 11 above
* and 10 below the tap: 10/21 vdd = 0.476 vdd open, 12.6 k source; the cmfb
* reference divider (200 k) loads it to 0.448 vdd, the output common mode.
xrc1  vdd    c1     vss rppd w=1u l=9u
xrc2  c1     c2     vss rppd w=1u l=9u
xrc3  c2     c3     vss rppd w=1u l=9u
xrc4  c3     c4     vss rppd w=1u l=9u
xrc5  c4     c5     vss rppd w=1u l=9u
xrc6  c5     c6     vss rppd w=1u l=9u
xrc7  c6     c7     vss rppd w=1u l=9u
xrc8  c7     c8     vss rppd w=1u l=9u
xrc9  c8     c9     vss rppd w=1u l=9u
xrc10 c9     c10    vss rppd w=1u l=9u
xrc11 c10    vcmref vss rppd w=1u l=9u
xrc12 vcmref c12    vss rppd w=1u l=9u
xrc13 c12    c13    vss rppd w=1u l=9u
xrc14 c13    c14    vss rppd w=1u l=9u
xrc15 c14    c15    vss rppd w=1u l=9u
xrc16 c15    c16    vss rppd w=1u l=9u
xrc17 c16    c17    vss rppd w=1u l=9u
xrc18 c17    c18    vss rppd w=1u l=9u
xrc19 c18    c19    vss rppd w=1u l=9u
xrc20 c19    c20    vss rppd w=1u l=9u
xrc21 c20    vss    vss rppd w=1u l=9u
xccm  vcmref vss cap_cmim w=36.5u l=36.5u

*** Start-up: one threshold (xmst's Vtn). The long PMOS xmsu holds s high while
* the bias is dead; xmst then pulls pk down and xpc charges vbcg. Once the output
* reference runs, xmsd (gate nv) pulls s to a few mV and xmst is off (Vgs ~ 0).
* xmst is narrow and long to keep its off current low at ff_hot.
xmsu  s vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1
xmsd  s nv vss vss sg13_lv_nmos w=2u l=1u ng=1
xmst  pk s vss vss sg13_lv_nmos w=0.3u l=2u ng=1

.ends bias
