* dilnac iip2_tran bench: transistor IIP2, tones at 200 and 250 MHz
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* floating = 1: the centre-open source (srcfloat), else the grounded centre
.param floating=0
* run krun: 1 and 2 at -50 dBm a tone, 3 and 4 at -40 dBm; the even one of each
* pair with both tones turned round (one parameter: alterparam takes one a reset)
.param krun=1
.param pin='krun < 2.5 ? -50 : -40'
.param pol='(krun == 2 || krun == 4) ? -1 : 1'
* tone EMF amplitude (peak) for pin dBm available from 100 ohm: sqrt(8 R P)
.param amp='pol*sqrt(8*100*1e-3*pow(10, pin/10))'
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
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
* reltol 1e-5 and a 10 ps step (DR8); the pairs take the simulator's odd error out
* and leave the product's floor near -220 dBc (doc/notes/iip2-bench.md), so abstol
* and vntol stay at their defaults: at 1e-14 A and 1e-8 V some draws' operating
* points at ss_cold fell back to a transient, even with more iterations
.option method=gear reltol=1e-5 itl1=500 gminsteps=20
.control
.include opcheck.inc
save v(outp) v(outn)
* window: one 20 ns period of the 50 MHz spacing from 40 ns. Each level runs
* twice, the second with the input inverted: the product is taken from the
* pair's even part, which the chokes' linear start-up (L/R 20-40 ns) does not
* reach, so one time constant suffices (doc/notes/iip2-bench.md, DR13)
alterparam krun = 1
reset
tran 10p 60n 30n 10p
write tone_m50p.raw v(outp) v(outn)
alterparam krun = 2
reset
tran 10p 60n 30n 10p
write tone_m50n.raw v(outp) v(outn)
alterparam krun = 3
reset
tran 10p 60n 30n 10p
write tone_m40p.raw v(outp) v(outn)
alterparam krun = 4
reset
tran 10p 60n 30n 10p
write tone_m40n.raw v(outp) v(outn)
.endc
.end
