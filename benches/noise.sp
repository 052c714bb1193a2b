* dilnac noise bench: band-average noise figure and each device's share of it
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode: the number of slices on, 3 high (default), 2 mid, 1 low
.param mode=3
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode={mode}
.include nodeset.inc
* noiseless source resistors: rfmeas takes F = 1 + S_in/(4 k 290 K 100 ohm)
xsrc emfd emfc inp inn 0 srcdiff
vsd emfd 0 dc 0 ac 1
vsc emfc 0 dc 0 ac 0
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
.option method=gear reltol=1e-4
.control
.include opcheck.inc
* input noise referred to the differential EMF vsd; per-device contributions kept
noise v(outp,outn) vsd lin 301 48e6 860e6 1
setplot noise1
write noise.raw all
.endc
.end
