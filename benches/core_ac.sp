* dilnac core bench: lna_core alone, ideal bias voltages and an ideal CM loop
* The bias values are the top level's at tt (vbcg 0.389 V, vb5 0.502 V);
* an ideal loop with a 0.2 Hz pole holds cmo at 0.54 V through vctl. The
* core is reached through its ports only (DR14).
.include fixtures.spice
.param vdd=1.2
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
vbcg vbcg 0 0.389
vb5 vb5 0 0.502
ecm vctl_i 0 cmo 0 20
vcmref vctl_r vctl_i -10.25
rcm vctl_r vctl 1meg
ccm vctl 0 1u
* high gain (all three slices on), as the top level's benches by default
xdut vdd 0 inp inn vbcg vb5 vctl outp outn cmo 0 0 vdd vdd en_s2 en_s3 chg_s2 chg_s3 lna_core
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode=3
xsrc emfd emfc inp inn 0 srcdiff
vsd emfd 0 dc 0 ac 1
vsc emfc 0 dc 0 ac 0
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
.option method=gear reltol=1e-4
.control
op
print v(cmo) v(vctl)
ac lin 3 440e6 460e6
let gain = db(abs((v(outp) - v(outn)) / v(emfd)) * 2)
meas ac core_gain_450_db find gain at=450e6
.endc
.end
