* dilnac modes bench: the three gain modes in one run (DR9, DR25, DR26)
* For each mode (high: 3 slices on, mid: 2, low: 1) the operating-point check,
* then AC 48-860 MHz in 4 MHz steps (100 and 860 MHz on the grid): gain, S11,
* pin capacitance and supply power of each mode, the gain steps between them,
* and, with the outputs shorted at RF, the CG path (the M4 units' RF current)
* against the CS path (M5's, at the ammeters vi5p/vi5n), for its flatness
* and the CG-CS phase at 860 MHz (DR25).
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode of the first run (low); the deck then steps it to 2 and 3
.param mode=1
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
* cshort: 1 aF in the gain runs; 1 F (an AC short of the outputs, open at DC)
* for the path runs, where the CG and CS currents are the paths'
* short-circuit transconductances, without the share that the outputs' swing
* drives through r_o
cshort outp outn 1e-18
* the unit rppd for opcheck.inc and the unit MIM; the last instances, so the
* draws above hold
xrunit 0 runit
xcunit 0 cunit
.option method=gear reltol=1e-4
.control
* low first, then mid, then high: opcheck.inc writes op.raw each time, and
* the last (high) is the one rfmeas.post judges before any figure; mid's
* and low's copies are judged as rows of their own (DR9)
* low
.include opcheck.inc
write op_low.raw
ac lin 204 48e6 860e6
write modes_low.raw v(emfd) v(inp) v(inn) v(outp) v(outn) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xcunit.vc) v(xdut.xcore.xng.h4p_s1_1) v(xdut.xcore.xng.s4p_s1_1) v(xdut.xcore.xng.h4p_s1_2) v(xdut.xcore.xng.s4p_s1_2) v(xdut.xcore.xng.h4p_s1_3) v(xdut.xcore.xng.s4p_s1_3) v(xdut.xcore.xng.h4p_s1_4) v(xdut.xcore.xng.s4p_s1_4) v(xdut.xcore.xng.h4p_s2_1) v(xdut.xcore.xng.s4p_s2_1) v(xdut.xcore.xng.h4p_s2_2) v(xdut.xcore.xng.s4p_s2_2) v(xdut.xcore.xng.h4p_s2_3) v(xdut.xcore.xng.s4p_s2_3) v(xdut.xcore.xng.h4p_s2_4) v(xdut.xcore.xng.s4p_s2_4) v(xdut.xcore.xng.h4p_s3_1) v(xdut.xcore.xng.s4p_s3_1) v(xdut.xcore.xng.h4p_s3_2) v(xdut.xcore.xng.s4p_s3_2) v(xdut.xcore.xng.h4p_s3_3) v(xdut.xcore.xng.s4p_s3_3) v(xdut.xcore.xng.h4p_s3_4) v(xdut.xcore.xng.s4p_s3_4) v(xdut.xcore.xng.h4n_s1_1) v(xdut.xcore.xng.s4n_s1_1) v(xdut.xcore.xng.h4n_s1_2) v(xdut.xcore.xng.s4n_s1_2) v(xdut.xcore.xng.h4n_s1_3) v(xdut.xcore.xng.s4n_s1_3) v(xdut.xcore.xng.h4n_s1_4) v(xdut.xcore.xng.s4n_s1_4) v(xdut.xcore.xng.h4n_s2_1) v(xdut.xcore.xng.s4n_s2_1) v(xdut.xcore.xng.h4n_s2_2) v(xdut.xcore.xng.s4n_s2_2) v(xdut.xcore.xng.h4n_s2_3) v(xdut.xcore.xng.s4n_s2_3) v(xdut.xcore.xng.h4n_s2_4) v(xdut.xcore.xng.s4n_s2_4) v(xdut.xcore.xng.h4n_s3_1) v(xdut.xcore.xng.s4n_s3_1) v(xdut.xcore.xng.h4n_s3_2) v(xdut.xcore.xng.s4n_s3_2) v(xdut.xcore.xng.h4n_s3_3) v(xdut.xcore.xng.s4n_s3_3) v(xdut.xcore.xng.h4n_s3_4) v(xdut.xcore.xng.s4n_s3_4)
alter cshort = 1
ac lin 20 100e6 860e6
write paths_low.raw v(emfd) v(inp) v(inn) v(outp) v(outn) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xcunit.vc) v(xdut.xcore.xng.h4p_s1_1) v(xdut.xcore.xng.s4p_s1_1) v(xdut.xcore.xng.h4p_s1_2) v(xdut.xcore.xng.s4p_s1_2) v(xdut.xcore.xng.h4p_s1_3) v(xdut.xcore.xng.s4p_s1_3) v(xdut.xcore.xng.h4p_s1_4) v(xdut.xcore.xng.s4p_s1_4) v(xdut.xcore.xng.h4p_s2_1) v(xdut.xcore.xng.s4p_s2_1) v(xdut.xcore.xng.h4p_s2_2) v(xdut.xcore.xng.s4p_s2_2) v(xdut.xcore.xng.h4p_s2_3) v(xdut.xcore.xng.s4p_s2_3) v(xdut.xcore.xng.h4p_s2_4) v(xdut.xcore.xng.s4p_s2_4) v(xdut.xcore.xng.h4p_s3_1) v(xdut.xcore.xng.s4p_s3_1) v(xdut.xcore.xng.h4p_s3_2) v(xdut.xcore.xng.s4p_s3_2) v(xdut.xcore.xng.h4p_s3_3) v(xdut.xcore.xng.s4p_s3_3) v(xdut.xcore.xng.h4p_s3_4) v(xdut.xcore.xng.s4p_s3_4) v(xdut.xcore.xng.h4n_s1_1) v(xdut.xcore.xng.s4n_s1_1) v(xdut.xcore.xng.h4n_s1_2) v(xdut.xcore.xng.s4n_s1_2) v(xdut.xcore.xng.h4n_s1_3) v(xdut.xcore.xng.s4n_s1_3) v(xdut.xcore.xng.h4n_s1_4) v(xdut.xcore.xng.s4n_s1_4) v(xdut.xcore.xng.h4n_s2_1) v(xdut.xcore.xng.s4n_s2_1) v(xdut.xcore.xng.h4n_s2_2) v(xdut.xcore.xng.s4n_s2_2) v(xdut.xcore.xng.h4n_s2_3) v(xdut.xcore.xng.s4n_s2_3) v(xdut.xcore.xng.h4n_s2_4) v(xdut.xcore.xng.s4n_s2_4) v(xdut.xcore.xng.h4n_s3_1) v(xdut.xcore.xng.s4n_s3_1) v(xdut.xcore.xng.h4n_s3_2) v(xdut.xcore.xng.s4n_s3_2) v(xdut.xcore.xng.h4n_s3_3) v(xdut.xcore.xng.s4n_s3_3) v(xdut.xcore.xng.h4n_s3_4) v(xdut.xcore.xng.s4n_s3_4)
alter cshort = 1e-18
* mid
alterparam mode = 2
reset
.include opcheck.inc
write op_mid.raw
ac lin 204 48e6 860e6
write modes_mid.raw v(emfd) v(inp) v(inn) v(outp) v(outn) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xcunit.vc) v(xdut.xcore.xng.h4p_s1_1) v(xdut.xcore.xng.s4p_s1_1) v(xdut.xcore.xng.h4p_s1_2) v(xdut.xcore.xng.s4p_s1_2) v(xdut.xcore.xng.h4p_s1_3) v(xdut.xcore.xng.s4p_s1_3) v(xdut.xcore.xng.h4p_s1_4) v(xdut.xcore.xng.s4p_s1_4) v(xdut.xcore.xng.h4p_s2_1) v(xdut.xcore.xng.s4p_s2_1) v(xdut.xcore.xng.h4p_s2_2) v(xdut.xcore.xng.s4p_s2_2) v(xdut.xcore.xng.h4p_s2_3) v(xdut.xcore.xng.s4p_s2_3) v(xdut.xcore.xng.h4p_s2_4) v(xdut.xcore.xng.s4p_s2_4) v(xdut.xcore.xng.h4p_s3_1) v(xdut.xcore.xng.s4p_s3_1) v(xdut.xcore.xng.h4p_s3_2) v(xdut.xcore.xng.s4p_s3_2) v(xdut.xcore.xng.h4p_s3_3) v(xdut.xcore.xng.s4p_s3_3) v(xdut.xcore.xng.h4p_s3_4) v(xdut.xcore.xng.s4p_s3_4) v(xdut.xcore.xng.h4n_s1_1) v(xdut.xcore.xng.s4n_s1_1) v(xdut.xcore.xng.h4n_s1_2) v(xdut.xcore.xng.s4n_s1_2) v(xdut.xcore.xng.h4n_s1_3) v(xdut.xcore.xng.s4n_s1_3) v(xdut.xcore.xng.h4n_s1_4) v(xdut.xcore.xng.s4n_s1_4) v(xdut.xcore.xng.h4n_s2_1) v(xdut.xcore.xng.s4n_s2_1) v(xdut.xcore.xng.h4n_s2_2) v(xdut.xcore.xng.s4n_s2_2) v(xdut.xcore.xng.h4n_s2_3) v(xdut.xcore.xng.s4n_s2_3) v(xdut.xcore.xng.h4n_s2_4) v(xdut.xcore.xng.s4n_s2_4) v(xdut.xcore.xng.h4n_s3_1) v(xdut.xcore.xng.s4n_s3_1) v(xdut.xcore.xng.h4n_s3_2) v(xdut.xcore.xng.s4n_s3_2) v(xdut.xcore.xng.h4n_s3_3) v(xdut.xcore.xng.s4n_s3_3) v(xdut.xcore.xng.h4n_s3_4) v(xdut.xcore.xng.s4n_s3_4)
alter cshort = 1
ac lin 20 100e6 860e6
write paths_mid.raw v(emfd) v(inp) v(inn) v(outp) v(outn) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xcunit.vc) v(xdut.xcore.xng.h4p_s1_1) v(xdut.xcore.xng.s4p_s1_1) v(xdut.xcore.xng.h4p_s1_2) v(xdut.xcore.xng.s4p_s1_2) v(xdut.xcore.xng.h4p_s1_3) v(xdut.xcore.xng.s4p_s1_3) v(xdut.xcore.xng.h4p_s1_4) v(xdut.xcore.xng.s4p_s1_4) v(xdut.xcore.xng.h4p_s2_1) v(xdut.xcore.xng.s4p_s2_1) v(xdut.xcore.xng.h4p_s2_2) v(xdut.xcore.xng.s4p_s2_2) v(xdut.xcore.xng.h4p_s2_3) v(xdut.xcore.xng.s4p_s2_3) v(xdut.xcore.xng.h4p_s2_4) v(xdut.xcore.xng.s4p_s2_4) v(xdut.xcore.xng.h4p_s3_1) v(xdut.xcore.xng.s4p_s3_1) v(xdut.xcore.xng.h4p_s3_2) v(xdut.xcore.xng.s4p_s3_2) v(xdut.xcore.xng.h4p_s3_3) v(xdut.xcore.xng.s4p_s3_3) v(xdut.xcore.xng.h4p_s3_4) v(xdut.xcore.xng.s4p_s3_4) v(xdut.xcore.xng.h4n_s1_1) v(xdut.xcore.xng.s4n_s1_1) v(xdut.xcore.xng.h4n_s1_2) v(xdut.xcore.xng.s4n_s1_2) v(xdut.xcore.xng.h4n_s1_3) v(xdut.xcore.xng.s4n_s1_3) v(xdut.xcore.xng.h4n_s1_4) v(xdut.xcore.xng.s4n_s1_4) v(xdut.xcore.xng.h4n_s2_1) v(xdut.xcore.xng.s4n_s2_1) v(xdut.xcore.xng.h4n_s2_2) v(xdut.xcore.xng.s4n_s2_2) v(xdut.xcore.xng.h4n_s2_3) v(xdut.xcore.xng.s4n_s2_3) v(xdut.xcore.xng.h4n_s2_4) v(xdut.xcore.xng.s4n_s2_4) v(xdut.xcore.xng.h4n_s3_1) v(xdut.xcore.xng.s4n_s3_1) v(xdut.xcore.xng.h4n_s3_2) v(xdut.xcore.xng.s4n_s3_2) v(xdut.xcore.xng.h4n_s3_3) v(xdut.xcore.xng.s4n_s3_3) v(xdut.xcore.xng.h4n_s3_4) v(xdut.xcore.xng.s4n_s3_4)
alter cshort = 1e-18
* high
alterparam mode = 3
reset
.include opcheck.inc
write op_high.raw
ac lin 204 48e6 860e6
write modes_high.raw v(emfd) v(inp) v(inn) v(outp) v(outn) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xcunit.vc) v(xdut.xcore.xng.h4p_s1_1) v(xdut.xcore.xng.s4p_s1_1) v(xdut.xcore.xng.h4p_s1_2) v(xdut.xcore.xng.s4p_s1_2) v(xdut.xcore.xng.h4p_s1_3) v(xdut.xcore.xng.s4p_s1_3) v(xdut.xcore.xng.h4p_s1_4) v(xdut.xcore.xng.s4p_s1_4) v(xdut.xcore.xng.h4p_s2_1) v(xdut.xcore.xng.s4p_s2_1) v(xdut.xcore.xng.h4p_s2_2) v(xdut.xcore.xng.s4p_s2_2) v(xdut.xcore.xng.h4p_s2_3) v(xdut.xcore.xng.s4p_s2_3) v(xdut.xcore.xng.h4p_s2_4) v(xdut.xcore.xng.s4p_s2_4) v(xdut.xcore.xng.h4p_s3_1) v(xdut.xcore.xng.s4p_s3_1) v(xdut.xcore.xng.h4p_s3_2) v(xdut.xcore.xng.s4p_s3_2) v(xdut.xcore.xng.h4p_s3_3) v(xdut.xcore.xng.s4p_s3_3) v(xdut.xcore.xng.h4p_s3_4) v(xdut.xcore.xng.s4p_s3_4) v(xdut.xcore.xng.h4n_s1_1) v(xdut.xcore.xng.s4n_s1_1) v(xdut.xcore.xng.h4n_s1_2) v(xdut.xcore.xng.s4n_s1_2) v(xdut.xcore.xng.h4n_s1_3) v(xdut.xcore.xng.s4n_s1_3) v(xdut.xcore.xng.h4n_s1_4) v(xdut.xcore.xng.s4n_s1_4) v(xdut.xcore.xng.h4n_s2_1) v(xdut.xcore.xng.s4n_s2_1) v(xdut.xcore.xng.h4n_s2_2) v(xdut.xcore.xng.s4n_s2_2) v(xdut.xcore.xng.h4n_s2_3) v(xdut.xcore.xng.s4n_s2_3) v(xdut.xcore.xng.h4n_s2_4) v(xdut.xcore.xng.s4n_s2_4) v(xdut.xcore.xng.h4n_s3_1) v(xdut.xcore.xng.s4n_s3_1) v(xdut.xcore.xng.h4n_s3_2) v(xdut.xcore.xng.s4n_s3_2) v(xdut.xcore.xng.h4n_s3_3) v(xdut.xcore.xng.s4n_s3_3) v(xdut.xcore.xng.h4n_s3_4) v(xdut.xcore.xng.s4n_s3_4)
alter cshort = 1
ac lin 20 100e6 860e6
write paths_high.raw v(emfd) v(inp) v(inn) v(outp) v(outn) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xcunit.vc) v(xdut.xcore.xng.h4p_s1_1) v(xdut.xcore.xng.s4p_s1_1) v(xdut.xcore.xng.h4p_s1_2) v(xdut.xcore.xng.s4p_s1_2) v(xdut.xcore.xng.h4p_s1_3) v(xdut.xcore.xng.s4p_s1_3) v(xdut.xcore.xng.h4p_s1_4) v(xdut.xcore.xng.s4p_s1_4) v(xdut.xcore.xng.h4p_s2_1) v(xdut.xcore.xng.s4p_s2_1) v(xdut.xcore.xng.h4p_s2_2) v(xdut.xcore.xng.s4p_s2_2) v(xdut.xcore.xng.h4p_s2_3) v(xdut.xcore.xng.s4p_s2_3) v(xdut.xcore.xng.h4p_s2_4) v(xdut.xcore.xng.s4p_s2_4) v(xdut.xcore.xng.h4p_s3_1) v(xdut.xcore.xng.s4p_s3_1) v(xdut.xcore.xng.h4p_s3_2) v(xdut.xcore.xng.s4p_s3_2) v(xdut.xcore.xng.h4p_s3_3) v(xdut.xcore.xng.s4p_s3_3) v(xdut.xcore.xng.h4p_s3_4) v(xdut.xcore.xng.s4p_s3_4) v(xdut.xcore.xng.h4n_s1_1) v(xdut.xcore.xng.s4n_s1_1) v(xdut.xcore.xng.h4n_s1_2) v(xdut.xcore.xng.s4n_s1_2) v(xdut.xcore.xng.h4n_s1_3) v(xdut.xcore.xng.s4n_s1_3) v(xdut.xcore.xng.h4n_s1_4) v(xdut.xcore.xng.s4n_s1_4) v(xdut.xcore.xng.h4n_s2_1) v(xdut.xcore.xng.s4n_s2_1) v(xdut.xcore.xng.h4n_s2_2) v(xdut.xcore.xng.s4n_s2_2) v(xdut.xcore.xng.h4n_s2_3) v(xdut.xcore.xng.s4n_s2_3) v(xdut.xcore.xng.h4n_s2_4) v(xdut.xcore.xng.s4n_s2_4) v(xdut.xcore.xng.h4n_s3_1) v(xdut.xcore.xng.s4n_s3_1) v(xdut.xcore.xng.h4n_s3_2) v(xdut.xcore.xng.s4n_s3_2) v(xdut.xcore.xng.h4n_s3_3) v(xdut.xcore.xng.s4n_s3_3) v(xdut.xcore.xng.h4n_s3_4) v(xdut.xcore.xng.s4n_s3_4)
alter cshort = 1e-18
.endc
.end
