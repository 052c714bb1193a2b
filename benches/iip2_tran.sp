* dilnac iip2_tran bench: transistor IIP2, tones at 200 and 250 MHz
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* floating = 1: the centre-open source (srcfloat), else the grounded centre
.param floating=0
.param pin=-40
* tone EMF amplitude (peak) for pin dBm available from 100 ohm: sqrt(8 R P)
.param amp='sqrt(8*100*1e-3*pow(10, pin/10))'
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn lna
.if (floating == 1)
xsrc emfd emfc inp inn 0 srcfloat
.else
xsrc emfd emfc inp inn 0 srcdiff
.endif
vt1 emfd emf2 dc 0 sin(0 {amp} 200e6)
vt2 emf2 0 dc 0 sin(0 {amp} 250e6)
vsc emfc 0 dc 0
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
* tight tolerances and a 10 ps step: the integrator's floor below -100 dBc (DR8)
.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-17
.control
.include opcheck.inc
save v(outp) v(outn)
* window: one 20 ns period of the 50 MHz spacing after 150 ns, when the
* chokes (L/R about 40 ns in common mode) have settled (DR13)
alterparam pin = -40
reset
tran 10p 170n 140n 10p
write tone_m40.raw v(outp) v(outn)
alterparam pin = -30
reset
tran 10p 170n 140n 10p
write tone_m30.raw v(outp) v(outn)
.endc
.end
