* dilnac startup bench: bias settling after a supply ramp (DR4), and power
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode: the number of slices on, 3 high (default), 2 mid, 1 low
.param mode=3
.param tramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vpga vpga 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode={mode}
.include nodeset.inc
xsrc emfd emfc inp inn 0 srcdiff
vsd emfd 0 dc 0
vsc emfc 0 dc 0
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
.option method=gear reltol=1e-4
.control
.include opcheck.inc
* the operating point that the final state must match
let op_iref = @n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]
let op_vcm = 0.5*(v(outp)+v(outn))
* M5's and M6's currents of each half, which the final state must match too:
* a slow path onto M5's bias would leave them moving while iref and the
* output CM have settled (DR17)
let op_i5p = i(v.xdut.vi5p)
let op_i5n = i(v.xdut.vi5n)
let op_i6p = i(v.xdut.vi6p)
let op_i6n = i(v.xdut.vi6n)
settype notype op_iref op_vcm op_i5p op_i5n op_i6p op_i6n
write startop.raw op_iref op_vcm op_i5p op_i5n op_i6p op_i6n
save v(vdd) i(vdd) v(outp) v(outn) @n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids] i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xdut.vi6p) i(v.xdut.vi6n)
* vdd 0 -> {vdd} in 1 us, 20 us from every node at 0 V
tran 2n 20u 0 10n uic
let iref = "@n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]"
let vcm = 0.5*(v(outp)+v(outn))
let pdd = -v(vdd)*i(vdd)
let i5p = i(v.xdut.vi5p)
let i5n = i(v.xdut.vi5n)
let i6p = i(v.xdut.vi6p)
let i6n = i(v.xdut.vi6n)
settype notype iref vcm pdd i5p i5n i6p i6n
write startfast.raw iref vcm pdd i5p i5n i6p i6n
* the same from a 1 ms ramp
alterparam tramp = 1m
reset
save v(outp) v(outn) @n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids] i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xdut.vi6p) i(v.xdut.vi6n)
tran 100n 1.02m 0 1u uic
let iref = "@n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]"
let vcm = 0.5*(v(outp)+v(outn))
let i5p = i(v.xdut.vi5p)
let i5n = i(v.xdut.vi5n)
let i6p = i(v.xdut.vi6p)
let i6n = i(v.xdut.vi6n)
settype notype iref vcm i5p i5n i6p i6n
write startslow.raw iref vcm i5p i5n i6p i6n
.endc
.end
