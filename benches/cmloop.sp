* dilnac cmloop bench: output common-mode loop gain, broken at vctl (Tian's method)
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode: the number of slices on, 3 high (default), 2 mid, 1 low
.param mode=3
* lna with its vctl net opened for the probes at the core's port vctl: the
* CM amplifier's output is vctl_o, the core's input vctl. The same instances,
* names and order as cells/lna.spice, ammeters and wire-load estimates
* included (tests/test_cmloop_copy.py holds them equal), so the
* operating-point probes and the mismatch draws hold.
.subckt lna_cmbreak vdd vss inp inn outp outn en_s2 en_s3 chg_s2 chg_s3
xbias vdd vss vbcg vb5 vbp vcmref bias
xcore vdd vss inp inn vbcg vb5 vctl outp outn cmo s5p s5n s6p s6n en_s2 en_s3 chg_s2 chg_s3 lna_core
xcmfb vdd vss cmo vcmref vbp vctl_o cmfb
vi5p s5p vss 0
vi5n s5n vss 0
vi6p vdd s6p 0
vi6n vdd s6n 0
* Wire loads: ESTIMATES of the wires between the drawn core and the blocks
* not yet drawn (bias, cmfb) or the pins, to the substrate; the wiring
* inside the core comes from its extraction (build/pex/lna_core.spice), and
* none sits inside a cell that LVS compares (DR16). About 0.1 fF/um of a
* 1 um Metal3/4 track. inp/inn: 100 um from the pad's edge to the core's
* trunks; outp/outn: 100 um to the PGA's edge; cmo and vctl: 100 um each to
* the CM amplifier; vbcg and vb5: 150 um from the bias block.
cwip  inp  vss 10f
cwin  inn  vss 10f
cwop  outp vss 10f
cwon  outn vss 10f
cwcm  cmo  vss 10f
cwct  vctl vss 10f
cwbc  vbcg vss 15f
cwb5  vb5  vss 15f
* vx: v(vctl) - v(vctl_o); ix: into the amplifier's side of the break
vx vctl vctl_o dc 0 ac 0
ix vss vctl_o dc 0 ac 0
.ends lna_cmbreak
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna_cmbreak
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
* run 1, voltage probe vx: Tv; run 2, current probe ix: Ti (combined in rfmeas)
alter v.xdut.vx ac = 1
ac dec 40 1e3 10e9
let vtv_i = v(xdut.vctl)
let vtv_o = v(xdut.vctl_o)
settype notype vtv_i vtv_o
write cmloop_v.raw vtv_i vtv_o
alter v.xdut.vx ac = 0
alter i.xdut.ix ac = 1
ac dec 40 1e3 10e9
let iti_fwd = -i(v.xdut.vx)
settype notype iti_fwd
write cmloop_i.raw iti_fwd
.endc
.end
