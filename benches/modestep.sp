* dilnac modestep bench: the output common mode through the gain steps (DR18)
* high -> mid -> low -> mid -> high, one slice a move, each move with its
* slice's Rb shunt pulse, as the control block drives them (stage 7); no RF.
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* the operating point is high mode (the opcheck's ranges, DR9)
.param mode=3
.csparam mode={mode}
* shunt = 1: each move's chg pulse; 0: chg held low, the diagnostic without
* the shunt (DR18's failing case)
.param shunt=1
* lead before the first move, dwell after each move (the control block's D,
* to be set from this bench's settling), the shunt pulse's length
.param tlead=0.5u
.param tdwell=3u
.param tchg=100n
.param tedge=1n
.param t1='tlead'
.param t2='tlead + tdwell'
.param t3='tlead + 2*tdwell'
.param t4='tlead + 3*tdwell'
.param tstop='tlead + 4*tdwell'
.csparam tlead={tlead}
.csparam tdwell={tdwell}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam tstop={tstop}
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
.include nodeset.inc
* The control block's outputs: each a level at vdd through 1 kohm (its output
* stage), 1 ns edges. Step 1 (t1, high -> mid): en_s3 falls; step 2 (t2,
* mid -> low): en_s2 falls; step 3 (t3, low -> mid): en_s2 rises; step 4
* (t4, mid -> high): en_s3 rises; each move's slice gets its chg pulse of
* tchg from the move.
vl2 l2 0 pwl(0 {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
vl3 l3 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} 0 {t4} 0 {t4+tedge} {vdd})
vlc2 lc2 0 pwl(0 0 {t2} 0 {t2+tedge} {shunt*vdd} {t2+tchg} {shunt*vdd} {t2+tchg+tedge} 0
+ {t3} 0 {t3+tedge} {shunt*vdd} {t3+tchg} {shunt*vdd} {t3+tchg+tedge} 0)
vlc3 lc3 0 pwl(0 0 {t1} 0 {t1+tedge} {shunt*vdd} {t1+tchg} {shunt*vdd} {t1+tchg+tedge} 0
+ {t4} 0 {t4+tedge} {shunt*vdd} {t4+tchg} {shunt*vdd} {t4+tchg+tedge} 0)
r2 l2 en_s2 1k
r3 l3 en_s3 1k
rc2 lc2 chg_s2 1k
rc3 lc3 chg_s3 1k
* no RF: the source at 0 V, its resistance and the chokes on the pins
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
* the move times, for rfmeas (modestep_plan.raw)
let lead = tlead
let dwell = tdwell
let move1 = t1
let move2 = t2
let move3 = t3
let move4 = t4
settype notype lead dwell move1 move2 move3 move4
write modestep_plan.raw lead dwell move1 move2 move3 move4
* the output common mode, and for the post's diagnosis each half's I5 and
* I6, the CM amplifier's output and the switched slices' M5 gates (p half)
save v(outp) v(outn) v(xdut.vctl) i(v.xdut.vi5p) i(v.xdut.vi5n) i(v.xdut.vi6p) i(v.xdut.vi6n) v(xdut.xcore.xcs.g5p_s2) v(xdut.xcore.xcs.g5p_s3) v(en_s2) v(en_s3) v(chg_s2) v(chg_s3)
* no 10 ps step (no tone, DR21): ngspice chooses the step, 2 ns at most; the
* run starts from the operating point above (high mode)
tran 1n $&tstop 0 2n
let vcm = 0.5*(v(outp)+v(outn))
let vctl = v(xdut.vctl)
let i5p = i(v.xdut.vi5p)
let i5n = i(v.xdut.vi5n)
let i6p = i(v.xdut.vi6p)
let i6n = i(v.xdut.vi6n)
let g5p_s2 = v(xdut.xcore.xcs.g5p_s2)
let g5p_s3 = v(xdut.xcore.xcs.g5p_s3)
let en2 = v(en_s2)
let en3 = v(en_s3)
let chg2 = v(chg_s2)
let chg3 = v(chg_s3)
settype notype vcm vctl i5p i5n i6p i6n g5p_s2 g5p_s3 en2 en3 chg2 chg3
write modestep.raw vcm vctl i5p i5n i6p i6n g5p_s2 g5p_s3 en2 en3 chg2 chg3
.endc
.end
