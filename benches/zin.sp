* dilnac zin bench: real part of the input impedance, differential and common mode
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
* 1 A test currents, no source: differential (into inp, out of inn), then
* common mode (the second run turns iinn round); v(pin) is each pin's Z to vss
iinp 0 inp dc 0 ac 1
iinn inn 0 dc 0 ac 1
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
.option method=gear reltol=1e-4
.control
.include opcheck.inc
ac dec 60 1e6 10e9
write zindm.raw v(inp) v(inn)
alter iinn ac = -1
ac dec 60 1e6 10e9
write zincm.raw v(inp) v(inn)
.endc
.end
