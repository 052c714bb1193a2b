* cmfb: output common-mode loop amplifier, dilnac
.subckt cmfb vdd vss cmo vcmref vbp vctl

*** Sense: two matched rppd dividers to vss, k = Rb/(Ra+Rb) = 0.85.
* The loop makes cmo equal the vcmref pin as loaded by the reference divider
* (200 k); the bias block's string sets that loaded level to 0.45 vdd.
* 2.6 uA from cmo (0.1 mV across R_L), 2.6 uA from vcmref.
xraa  cmo sa  vss rppd w=1u l=115u
xrba  sa  vss vss rppd w=1u l=654u
xrar  vcmref sr vss rppd w=1u l=115u
xrbr  sr  vss vss rppd w=1u l=654u
* Speed-up capacitors, 1 pF across the top legs: the 34 k divider and the
* pair's gate (0.5 pF) would put a pole near the loop's unity gain
* (doc/notes/cmfb-sense-pole.md). The reference side has the same for symmetry.
xcfa  cmo    sa cap_cmim w=26u l=26u
xcfr  vcmref sr cap_cmim w=26u l=26u

*** OTA tail: four separate units of the bias block's vbp diode
* (W=4u L=0.5u, 20 uA each) = 80 uA; at the slow corners it runs just
* below saturation.
xmt1  cs vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmt2  cs vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmt3  cs vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmt4  cs vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1

*** Input pair: wide, weak inversion (gm/I near its top at 40 uA); L = 1 um
* for output resistance. Bulk on vdd: the body effect raises Vsg most at
* ff_hot (largest Vsb), which lifts the tail node and so vctl's top end,
* where the OTA's output must reach highest.
* xm1 takes the sensed cmo, xm2 the sensed reference.
xm1   d1   sa cs vdd sg13_lv_pmos w=80u l=1u ng=8
xm2   vctl sr cs vdd sg13_lv_pmos w=80u l=1u ng=8

*** NMOS mirror load: diode on the cmo side, so a higher cmo raises vctl.
* The gain from cmo to vctl is only 20..35 (the kit's NMOS ro grows only
* twofold from L = 0.5 to 8 um), so the OTA's systematic offset,
* (vctl - d1)/gain, is the loop's main DC error, largest at the ends of
* vctl's range. 24u/4u keeps the low end in saturation at ss_hot, where
* mismatch in the core asks for the lowest vctl; wider loses the high end
* (doc/notes/cmfb-low-end-headroom.md).
xm3   d1   d1 vss vss sg13_lv_nmos w=24u l=4u ng=1
xm4   vctl d1 vss vss sg13_lv_nmos w=24u l=4u ng=1

*** Compensation: dominant pole at vctl, 2.4 pF to vdd (M6's source).
* It sets the unity gain near 10 MHz, a decade below the next phase loss
* (mirror, sense, output CM).
xcc   vctl vdd cap_cmim w=40u l=40u
.ends cmfb
