* dilnac startup bench: bias settling after a supply ramp (DR4), and power
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
.param tramp=1u
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vpga vpga 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xdut vdd 0 inp inn outp outn lna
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
settype notype op_iref op_vcm
write startop.raw op_iref op_vcm
save v(vdd) i(vdd) v(outp) v(outn) @n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]
* vdd 0 -> {vdd} in 1 us, 20 us from every node at 0 V
tran 2n 20u 0 10n uic
let iref = "@n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]"
let vcm = 0.5*(v(outp)+v(outn))
let pdd = -v(vdd)*i(vdd)
settype notype iref vcm pdd
write startfast.raw iref vcm pdd
* the same from a 1 ms ramp
alterparam tramp = 1m
reset
save v(outp) v(outn) @n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]
tran 100n 1.02m 0 1u uic
let iref = "@n.xdut.xbias.xmn1_1.nsg13_lv_nmos[ids]"
let vcm = 0.5*(v(outp)+v(outn))
settype notype iref vcm
write startslow.raw iref vcm
.endc
.end
