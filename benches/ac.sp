* dilnac ac bench: gain, S11, input impedance, C5 divider and pin capacitance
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
ac lin 301 48e6 860e6
write ac.raw v(emfd) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.xcs.g5p_s1) v(xdut.xcore.xcs.g5n_s1)
* input impedance at 100 MHz (DR1): differential drive, then common mode
ac lin 1 100e6 100e6
write acdm100.raw v(emfd) v(inp) v(inn)
alter vsd ac = 0
alter vsc ac = 1
ac lin 1 100e6 100e6
write accm100.raw v(emfc) v(inp) v(inn)
.endc
.end
