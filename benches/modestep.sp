* dilnac modestep bench: the output common mode through the gain steps (DR18),
* driven by the control block (stage 7): its synthesised netlist runs in Icarus
* through d_cosim, and drives the core through the kit's standard-cell buffers
* on transistors (DR21). After reset the block walks to high (low -> mid ->
* high); then mid, low, mid and high are requested in turn: six moves, one
* slice each, each in its slice's chg pulse (chg up, en flips, chg down). No
* RF.
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* the operating point is the block's reset state, both slices off: low mode
* (the opcheck's ranges, DR9)
.param mode=1
.csparam mode={mode}
* the reference clock, 27 MHz; the levels' edges 300 ps; rst_n low for the
* first 150 ns
.param tclk={1/27e6}
.param tedge=300p
.param trst=150n
* a slice move and the block's dwell after it, from chg's rise to the
* earliest next move: A + B + D = 32 + 36 + 54 clocks (rtl/lna_ctrl.sv), for
* rfmeas
.param dwell={122*tclk}
* the requests: high from the start (the reset walk: W = 160 clocks, en_byp
* off, a dwell, slice 2's move and dwell, slice 3's move and dwell: done by
* about 17.1 us); then mid, low, mid, high, each 5 us after the one before,
* so after the block's last move for it (begun 4-5 clocks after the request)
* and its dwell. The mode word: 0 high, 1 mid, 2 low.
.param treq1=17.5u
.param tgap=5u
.param treq2={treq1 + tgap}
.param treq3={treq1 + 2*tgap}
.param treq4={treq1 + 3*tgap}
.param tstop={treq1 + 4*tgap}
.csparam tclk={tclk}
.csparam trst={trst}
.csparam dwell={dwell}
.csparam treq1={treq1}
.csparam tgap={tgap}
.csparam treq2={treq2}
.csparam treq3={treq3}
.csparam treq4={treq4}
.csparam tstop={tstop}
.csparam vsupply={vdd}
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
.include nodeset.inc
* no RF: the source at 0 V, its resistance and the chokes on the pins
xsrc emfd emfc inp inn 0 srcdiff
vsd emfd 0 dc 0
vsc emfc 0 dc 0
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
*
* The control block. Its clock is the tuner's 27 MHz reference as a TCXO
* gives it, a sine of vdd peak to peak, its first rising crossing at tclk/2;
* rst_n and the mode word from levels; all four into Icarus through
* adc_bridges with one threshold at vdd/2 (no unknown band, so an edge is
* never an x at the flip-flops) and 1 ps delays (the bridges' default is
* 1 ns). The bridge sees a crossing at ngspice's next point, at most 2 ns
* late. A pulse source with 300 ps edges gave the same excursions (to 0.01
* mV) and settling (within 3 ns) at tt, at 2.5 times the CPU: its four
* breakpoints a period held ngspice's step down (doc/notes/ctrl-cosim.md).
vclk clk 0 sin({vdd/2} {vdd/2} {1/tclk} 0 0 -180)
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})
vm1 mode1 0 pwl(0 0 {treq2} 0 {treq2 + tedge} {vdd} {treq3} {vdd} {treq3 + tedge} 0)
vm0 mode0 0 pwl(0 0 {treq1} 0 {treq1 + tedge} {vdd} {treq2} {vdd} {treq2 + tedge} 0
+ {treq3} 0 {treq3 + tedge} {vdd} {treq4} {vdd} {treq4 + tedge} 0)
actlin [clk rst_n mode1 mode0] [d_clk d_rst_n d_mode1 d_mode0] ctlin
.model ctlin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
* the gate-level netlist as the flow synthesises it (make gl), in Icarus, whose
* cell models have no delay; its outputs 200 ps after Icarus gives them, about
* the kit's flip-flops' clock-to-Q at typical (0.16-0.26 ns into light loads,
* Liberty), not d_cosim's default 1 ns
actl [d_clk d_rst_n d_mode1 d_mode0] [d_en_s2 d_en_s3 d_chg_s2 d_chg_s3 d_en_core d_en_byp d_busy] lna_ctrl
.model lna_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/lna_ctrl.vvp"] delay=200p
* the four slice controls back to levels at vdd, 100 ps edges, an unknown
* level low: before Icarus gives its first output (the operating point) the
* core sees the reset state, both slices off. en_core and en_byp drive nothing
* yet (stage 8).
actlout [d_en_s2 d_en_s3 d_chg_s2 d_chg_s3] [l_en_s2 l_en_s3 l_chg_s2 l_chg_s3] ctlout
.model ctlout dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
* the block's output stage on transistors: the kit's 2x buffer on each
* control, from the deck's vdd; after the analog cells, so their mismatch
* draws stay as in the other benches
xb_en_s2 en_s2 l_en_s2 vdd 0 sg13g2_buf_2
xb_en_s3 en_s3 l_en_s3 vdd 0 sg13g2_buf_2
xb_chg_s2 chg_s2 l_chg_s2 vdd 0 sg13g2_buf_2
xb_chg_s3 chg_s3 l_chg_s3 vdd 0 sg13g2_buf_2
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
.option method=gear reltol=1e-4
.control
* the run's plan, for rfmeas (modestep_plan.raw): the clock, rst_n's release
* (the request of high at reset), the four requests and their modes, the
* block's dwell, vdd (the enables' threshold is vdd/2)
let period = tclk
let release = trst
let req1 = treq1
let req2 = treq2
let req3 = treq3
let req4 = treq4
let mode_req0 = 0
let mode_req1 = 1
let mode_req2 = 2
let mode_req3 = 1
let mode_req4 = 0
let dwell_block = dwell
let supply = vsupply
settype notype period release req1 req2 req3 req4 mode_req0 mode_req1 mode_req2 mode_req3 mode_req4 dwell_block supply
write modestep_plan.raw period release req1 req2 req3 req4 mode_req0 mode_req1 mode_req2 mode_req3 mode_req4 dwell_block supply
* the output common mode, the core's four controls and, for diagnosis, the
* CM amplifier's output; and what the operating-point check reads
save v(outp) v(outn) v(en_s2) v(en_s3) v(chg_s2) v(chg_s3) v(xdut.vctl)
.include opcheck_save.inc
* no 10 ps step (no tone, DR21): ngspice chooses the step, 2 ns at most, and
* the clock's edges are breakpoints; the run starts from the operating point
* of the reset state (low mode). It is the run's first analysis: d_cosim's
* Icarus runs once in an ngspice process, so an op ahead of it would leave
* the transient without the block
tran 1n $&tstop 0 2n
let vcm = 0.5*(v(outp)+v(outn))
let vctl = v(xdut.vctl)
let en2 = v(en_s2)
let en3 = v(en_s3)
let chg2 = v(chg_s2)
let chg3 = v(chg_s3)
settype notype vcm vctl en2 en3 chg2 chg3
write modestep.raw vcm vctl en2 en3 chg2 chg3
* the operating-point check on the transient's first point, the operating
* point it started from (opcheck_start.inc copies it into a plot of its own)
.include opcheck_start.inc
.include opcheck.inc
.endc
.end
