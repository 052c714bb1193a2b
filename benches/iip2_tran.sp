* dilnac iip2_tran bench: transistor IIP2, tones at 200 and 250 MHz
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode: the number of slices on, 3 high (default), 2 mid, 1 low
.param mode=3
* run krun: 1 to 4 with the grounded-centre source, 5 to 8 with the
* centre-open one (srcfloat), on the same draw in one run; of each four, 1 and
* 2 at -50 dBm a tone, 3 and 4 at -40 dBm, the even one of each pair with both
* tones turned round. The source's kind is a topology, so it takes an
* alterparam and a reset (which expands the netlist again, about 0.5 s); the
* level and sign within a kind take an alter of the tones' amplitude alone
* (the control block below, with these formulas)
.param krun=1
.param floating='krun > 4.5 ? 1 : 0'
.param kpair='krun > 4.5 ? krun - 4 : krun'
.param pin='kpair < 2.5 ? -50 : -40'
.param pol='(kpair == 2 || kpair == 4) ? -1 : 1'
* tone EMF amplitude (peak) for pin dBm available from 100 ohm: sqrt(8 R P)
.param amp='pol*sqrt(8*100*1e-3*pow(10, pin/10))'
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode={mode}
.include nodeset.inc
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
* reltol 1e-4 and a 30 ps step (DR8): the pairs take the simulator's odd error
* out and leave the product's floor near -220 dBc (doc/notes/iip2-bench.md); on
* eight draws, two of them above +52 dBm, and the circuit without mismatch
* (+66/+71 dBm) the figures moved by 0.06 dB at most from reltol 1e-5 and
* 10 ps to 20 ps, at 40 % of the CPU, and by 0.017 dB at most (slopes 0.003)
* from 20 ps to 30 ps on four draws, at 77 % of the CPU
* (doc/notes/bench-cpu.md). abstol and vntol stay at their defaults: at 1e-14 A and 1e-8 V some draws' operating points at
* ss_cold fell back to a transient, even with more iterations. The
* operating point takes the project's itl1 and ngspice's own gmin stepping,
* from benches/nodeset.inc or, when model/iip2_tran.py runs the deck, from
* the draw's own operating point (each of the ten analyses solves it afresh
* after its reset; from the starting values Newton failed at tt and ff and
* stepping took a second or more each): spice3 gmin stepping of 20 steps
* (gminsteps=20, itl1=500) failed at ss_cold draw 5 with the gain modes'
* switches in, and source stepping after it (doc/notes/op-convergence.md)
.option method=gear reltol=1e-4
.control
.include opcheck.inc
* the centre-open source's operating point on the same draw (krun 5), which
* rfmeas holds against the grounded one's (op.raw)
alterparam krun = 5
reset
op
let i_m5p = i(v.xdut.vi5p)
let i_m5n = i(v.xdut.vi5n)
let i_m6p = i(v.xdut.vi6p)
let i_m6n = i(v.xdut.vi6n)
let v_gp = v(xdut.xcore.gp)
let v_cmo = v(xdut.cmo)
let i_vdd = -i(vdd)
settype notype i_m5p i_m5n i_m6p i_m6n v_gp v_cmo i_vdd
write opf.raw i_m5p i_m5n i_m6p i_m6n v_gp v_cmo i_vdd
save v(outp) v(outn)
* window: one 20 ns period of the 50 MHz spacing from 5 ns. Each level runs
* twice, the second with the input inverted: the product is taken from the
* pair's even part, which the chokes' linear start-up (L/R 20-40 ns) does not
* reach, and the fit's drift terms take up what is left of C5-Rb's; the window
* from 20 ns gave the figures of the one from 40 ns within 0.01 dB on eight
* draws, and the one from 5 ns those of the one from 20 ns within 0.004 dB on
* four (doc/notes/iip2-bench.md, doc/notes/bench-cpu.md, DR13)
* the centre-open source's runs first (its circuit is the one loaded), then
* the grounded source's after one alterparam and reset
foreach k 5 6 7 8 1 2 3 4
if $k eq 1
alterparam krun = 1
reset
end
let kk = $k
let kpair = kk - 4*(kk gt 4.5)
let pin = -50 + 10*(kpair gt 2.5)
let pol = 1 - 2*((kpair eq 2) or (kpair eq 4))
let amp = pol*sqrt(8*100*1e-3*10^(pin/10))
alter @vt1[sin] = [ 0 $&amp 200e6 ]
alter @vt2[sin] = [ 0 $&amp 250e6 ]
tran 30p 25n 5n 30p
write tone_{$k}.raw v(outp) v(outn)
end
.endc
.end
