* dilnac twotone bench: IIP3 from a two-tone transient, tones at F and F + 5 MHz
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode: the number of slices on, 3 high (default), 2 mid, 1 low
.param mode=3
.param f=450e6
* per-tone power available from the 100 ohm source, dBm; set for each run below
.param pin=-35
* levels = 3: -40, -35 and -30 dBm, for the IM3 slope and the intercept (the
* twotone bench); 1: -35 dBm alone, the one run the intercept is taken from
* (the model bench, which needs the intercept only)
.param levels=3
.csparam levels={levels}
* tone EMF amplitude (peak) for pin dBm available from 100 ohm: sqrt(8 R P)
.param amp='sqrt(8*100*1e-3*pow(10, pin/10))'
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode={mode}
.include nodeset.inc
xsrc emfd emfc inp inn 0 srcdiff
* sine phase: the tones start from 0 V at the operating point
vt1 emfd emf2 dc 0 sin(0 {amp} {f})
vt2 emf2 0 dc 0 sin(0 {amp} {f+5e6})
vsc emfc 0 dc 0
* fref carries the tone frequency into the raw files for rfmeas
vfref fref 0 dc {f}
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
* tight absolute tolerances and a 30 ps step (DR8): a 10 ps step with reltol
* 1e-5 put the integrator's floor at -105 to -110 dBc; with the gain modes'
* switches in the core that took 416 CPU-s a corner, and 20 ps with reltol
* 1e-4 gave the same iip3_dbm within 0.0015 dB and the slopes within 0.006
* at tt, ss_hot and ff_hot, the IM3 at -40 dBm a tone (-77 to -86 dBc) far
* above either floor, in 219 s; 30 ps gave the 20 ps figures within 0.0003
* dB and 0.0008 at tt and ss_hot in 70 % of the time (40 ps: 0.0006 dB, but
* 0.051 dB off a memoryless cubic's textbook IIP3, tests/test_twotone_bench.py,
* against 0.027 dB at 30 ps and 0.010 at 20 ps; doc/notes/bench-cpu.md)
* klu: ngspice's KLU solver, 9 % less CPU at tt (142 against 156 s)
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-8 chgtol=1e-17 klu
.control
.include opcheck.inc
let ftone = v(fref)
* window: whole periods of every mixing product, 200 ns (one period of the
* spacing) when F is a multiple of 5 MHz, else 1 us (F on a 1 MHz grid)
let twindow = 200n + 800n * (abs(ftone/5e6 - floor(ftone/5e6 + 0.5)) gt 1e-6)
* settling before it (DR13): the chokes' start-up (L/R about 40 ns) mostly
* gone, its rest and C5-Rb's 0.3 us tail taken up by the fit's drift terms;
* 200 ns before a 1 us window, which those terms follow less closely
let tsettle = 100n + 100n * (twindow gt 500n)
let tstop = tsettle + twindow
set tstop = $&tstop
let nlevels = levels
settype notype ftone tsettle twindow nlevels
write tonef.raw ftone tsettle twindow nlevels
save v(outp) v(outn)
* three powers 5 dB apart, where IM3 grows 3 dB/dB (doc/notes/im3-slope.md)
if levels > 2
alterparam pin = -40
reset
tran 30p $tstop 0 30p
write tone_m40.raw v(outp) v(outn)
end
alterparam pin = -35
reset
tran 30p $tstop 0 30p
write tone_m35.raw v(outp) v(outn)
if levels > 2
alterparam pin = -30
reset
tran 30p $tstop 0 30p
write tone_m30.raw v(outp) v(outn)
end
.endc
.end
