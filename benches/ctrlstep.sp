* dilnac ctrlstep bench: one gain step with the control block's whole
* synthesised netlist on transistors (DR21): the kit's standard cells' SPICE
* (make gl: Yosys write_spice of the flow's netlist), the clock and the
* block's output buffers as in modestep, the LNA; no RF. The step is the reset
* walk's slice move, low -> mid (the mode word at mid), DR18's worst step.
*
* The run does not walk from reset: W, the bypass dwell and the move take
* about 10 us, twice this run, at about a thousand points a microsecond
* (the clock's breakpoints) with some 1,900 more transistors. It starts three
* and a quarter clocks before the move's first clock edge (chg_s2's rise), in
* a low phase of the
* clock, with every flip-flop's slave latch set by .ic to the state that the
* same netlist has there in Icarus (benches/lna_ctrl_state.py, make gl), and
* runs the move and its dwell. That works: the .ic holds the slave latches
* through the operating point (the clock low, each master follows its D), and
* two checks hold it to the reference: just before the first rising edge every
* flip-flop is still at its .ic state, and near the run's end every one is at
* the state Icarus gives there; rfmeas prints no figure otherwise.
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* the operating point is the reset walk before its slice move: both slices
* off, low mode (the opcheck's ranges, DR9)
.param mode=1
.csparam mode={mode}
.param tclk={1/27e6}
.param tedge=300p
* a slice move and the block's dwell after it, from chg's rise to the
* earliest next move: A + B + D = 32 + 36 + 54 clocks (rtl/lna_ctrl.sv), for
* rfmeas
.param dwell={122*tclk}
.csparam dwell={dwell}
.csparam tclk={tclk}
.csparam vsupply={vdd}
* the reference's times in the run's time, and the flip-flops' .ic
.include $ROOT/build/ctrl/lna_ctrl_state.inc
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
* The control block on transistors, from the deck's vdd, after the analog
* cells so that their mismatch draws stay as in the other benches. The clock
* as in modestep (27 MHz, 300 ps edges), its first rising edge ref_first into
* the run; rst_n released long before the run; the mode word at mid (01).
vclk clk 0 pulse(0 {vdd} {ref_first - tedge/2} {tedge} {tedge} {tclk/2 - tedge} {tclk})
vrst rst_n 0 {vdd}
vm1 mode1 0 0
vm0 mode0 0 {vdd}
xctl clk rst_n mode1 mode0 l_en_s2 l_en_s3 l_chg_s2 l_chg_s3 en_core en_byp busy vdd 0 lna_ctrl
* the block's output stage, as in modestep: the kit's 2x buffer on each control
xb_en_s2 en_s2 l_en_s2 vdd 0 sg13g2_buf_2
xb_en_s3 en_s3 l_en_s3 vdd 0 sg13g2_buf_2
xb_chg_s2 chg_s2 l_chg_s2 vdd 0 sg13g2_buf_2
xb_chg_s3 chg_s3 l_chg_s3 vdd 0 sg13g2_buf_2
* the unit rppd for opcheck.inc; the last instance, so the draws above hold
xrunit 0 runit
.include $ROOT/build/ctrl/lna_ctrl.spice
* reltol 1e-3: the standard cells' fast internal edges at each clock edge held
* ngspice to small steps; at tt 344 CPU-s against 689 at 1e-4, the excursion
* 323.0 mV against 320.7 and the settling 1.217 us against 1.218 (a 5 ns
* largest step alone: 619 CPU-s, the same figures; doc/notes/ctrl-cosim.md)
* klu: ngspice's KLU solver, three times faster on this netlist of logic
* and LNA (204 against 69 CPU-s over the first 0.4 us; doc/notes/bench-cpu.md)
.option method=gear reltol=1e-3 klu
.control
* the run's plan, for rfmeas (ctrlstep_plan.raw): the clock, rst_n's release
* (the request of mid, before the run), the block's dwell, vdd
let period = tclk
let release = ref_release
let mode_req0 = 1
let dwell_block = dwell
let supply = vsupply
settype notype period release mode_req0 dwell_block supply
write ctrlstep_plan.raw period release mode_req0 dwell_block supply
save v(outp) v(outn) v(en_s2) v(en_s3) v(chg_s2) v(chg_s3) v(xdut.vctl)
.include opcheck_save.inc
.include $ROOT/build/ctrl/lna_ctrl_state_save.inc
* no 10 ps step (no tone, DR21): ngspice's own step, 2 ns at most, the clock's
* edges breakpoints; from the operating point with the flip-flops' .ic held.
* The run's first analysis: opcheck reads its first point (opcheck_start.inc)
tran 1n $&ref_stop 0 2n
let vcm = 0.5*(v(outp)+v(outn))
let vctl = v(xdut.vctl)
let en2 = v(en_s2)
let en3 = v(en_s3)
let chg2 = v(chg_s2)
let chg3 = v(chg_s3)
settype notype vcm vctl en2 en3 chg2 chg3
write ctrlstep.raw vcm vctl en2 en3 chg2 chg3
* the flip-flops against the reference: held at the start, followed to the end
.include $ROOT/build/ctrl/lna_ctrl_state_check.inc
settype notype ctl_off_start ctl_off_end
write ctrlstep_state.raw ctl_off_start ctl_off_end
.include opcheck_start.inc
.include opcheck.inc
.endc
.end
