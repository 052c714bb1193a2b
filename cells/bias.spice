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

*** vb5: 1/48 replica of M5 as a diode, fed about 112 uA (26.3u/32u of 4 Iref).
* Departs from M5 by Vds: diode at Vgs, M5 at the output CM (0.45 vdd), which
* lifts I6 = I5 - I4 with the supply: 0.5 mA at ss_cold, 1.6 mA at ff_hot.
xmp4  vb5 pl vdd vdd sg13_lv_pmos w=26.3u l=1u ng=6
xm5r  vb5 vb5 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=2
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
