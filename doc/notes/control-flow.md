# The control block through the stock OpenROAD flow

`make flow` (or `sh flow/ctrl_flow.sh` from the project's root) runs
rtl/lna_ctrl.sv through the kit's stock OpenROAD-flow-scripts (ORFS,
platform ihp-sg13g2) afresh, `make -C $FLOW_HOME DESIGN_CONFIG=<root>/flow/config.mk
FLOW_VARIANT=base NUM_CORES=2 finish`, synthesis to detailed routing and the
final report, and prints the five figures of the locked rows ctrl_route,
ctrl_setup_slow, ctrl_hold_slow, ctrl_setup_fast and ctrl_hold_fast. It is
the command bench ctrl_flow of signoff/dilnac.toml.

## Settings (flow/config.mk, flow/constraint.sdc) and why

- All output under build/flow/: WORK_HOME is set in config.mk. This ORFS
  derives LOG_DIR, OBJECTS_DIR, REPORTS_DIR and RESULTS_DIR from WORK_HOME
  with plain assignments, so setting those four alone would be ignored. The
  script fails if the flow writes anything into $FLOW_HOME. The flow's
  output is logged to build/flow/flow.log.
- Paths count from config.mk's own folder, so the flow reads rtl/lna_ctrl.sv
  of the tree it lives in (a copy of the project runs its own RTL).
- SystemVerilog through Yosys's slang front end (SYNTH_HDL_FRONTEND = slang).
- Corners: CORNERS = slow fast, with the kit's own Liberty views
  (libs.ref: sg13g2_stdcell_slow_1p08V_125C.lib and
  sg13g2_stdcell_fast_1p32V_m40C.lib; the platform's copies are an older
  revision). Synthesis maps on the slow view (LIB_FILES), where setup binds.
  HOLD_SLACK_MARGIN = 0.1 ns, TNS_END_PERCENT = 100.
- Clock clk at 27 MHz, period 37.037 ns, uncertainty 0.2 ns setup and
  0.05 ns hold; set_timing_derate -early 0.95 / -late 1.05 in the SDC, on
  cell and net delays (checked: both scale by 1.05 on a late path), and it
  survives the flow's write_sdc into 6_final.sdc.
- Outputs (all from flip-flops): output delay 20 % of the period (7.41 ns)
  max, 0 min, load 10 fF. Inputs driven by sg13g2_buf_4.
- mode (another clock domain) and rst_n (asserted without regard to clk)
  are asynchronous. Both enter synchronisers, so they keep a bound of a
  quarter period (9.26 ns, set_max_delay -ignore_clock_latency) and no hold
  check (set_false_path -hold). The RTL releases its reset through its own
  two-flop synchroniser, so recovery and removal inside the block are timed
  on clk.
- IHP items: CTS_CLUSTER_SIZE = 8 (the Liberty's fanout limit of 8 binds the
  tree), CTS_BUF_DISTANCE = 100 um, MAKE_TRACKS = flow/make_tracks.tcl
  (Metal1 to Metal5 at 0.48 um in x and 0.42 um in y, the cells' grid),
  FASTROUTE_TCL = flow/fastroute.tcl (layer adjustment 0.3 on Metal2 to
  Metal5), FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 (no decap cells).
- Floorplan: CORE_UTILIZATION = 30, PLACE_DENSITY = 0.60, the platform's
  core margin of 17.5 um, which holds the power ring. Die 125.1 x 125.1 um;
  29 flip-flops, 141 cells after synthesis; 36 % of the core filled after
  timing repair and the clock tree (9 clock buffers, 24 repair buffers).
  With the three-step slice move (DR18): 32 flip-flops, 185 cells after
  synthesis, 34 % filled (`make flow`, below).
  CORE_UTILIZATION = 35 had ended at 43 %.
- Pins on the top and bottom edges only (PLACE_PINS_ARGS = -exclude left:*
  -exclude right:*): see the failure below.
- The port delays count from the clock's edge at the port (-clock clk), not
  from the mean arrival at the registers, so the re-reading of the SDC
  after the tree (SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL) is not needed and
  not used.

## How the figures are read

- route_violations: the router's last "Number of violations" line
  (DRT-0199) in build/flow/logs/ihp-sg13g2/lna_ctrl/base/5_2_route.log,
  after its "Complete detail routing" line.
- The flow's final report (6_finish.rpt, 6_report.json) gives one worst
  slack over both corners together, not each corner's. So each corner's
  worst slack comes from OpenROAD's own STA, flow/corner_sta.tcl: one
  session for each corner with only that corner's Liberty, on 6_final.odb
  and the flow's extracted 6_final.spef, with flow/constraint.sdc, clocks
  propagated and the same 5 % derate set again. It prints the worst slack
  over all paths (max delay: setup, recovery, the asynchronous inputs'
  bound, output delays; min delay: hold, removal), and fails when a driver
  with loads has no parasitics, when check_setup reports anything
  (unclocked registers, ports without delays, unconstrained endpoints,
  loops) or when a slack is not finite. Its worst paths are in
  build/flow/sta/slow.rpt and fast.rpt.
- The lower of the two corners' slacks must agree with the flow's own
  final figures within 0.05 ns, or the script fails.

## Final run

With the three-step slice move (A, B, D = 32, 36, 54), `make flow` (sh
flow/ctrl_flow.sh; 1 min 29 s, 88 CPU-s user): route_violations 0,
setup_slack_slow_ns 8.8874, hold_slack_slow_ns 0.3003, setup_slack_fast_ns
9.1073, hold_slack_fast_ns 0.0953; RTL sha256
f54c0c138295b74c41d6a355819102bad206b557b9468a012a71624907611f29. The
figures below are of the block before that change.

Command: `signoff sim signoff/dilnac.toml ctrl_flow`, which runs
`sh flow/ctrl_flow.sh` from the project's root (all five rows met; an
earlier direct run of the script gave the same figures to the last digit).
RTL: lna_ctrl.sv of commit f45523b of the control block's branch, sha256
0d1264bc3739d81232f770852bdc0e34574633a7cf87b3b05e2c76e63b875feb.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 8.8892 |
| hold_slack_slow_ns | 0.3777 |
| setup_slack_fast_ns | 9.1078 |
| hold_slack_fast_ns | 0.1306 |

The worst setup path at both corners is the asynchronous bound of rst_n to
its synchroniser (9.26 ns); the worst register-to-register and output paths
have more than 28 ns. The worst hold path is a register's own feedback at
the fast corner. The flow's own final report, both corners in one session:
setup 8.8892 ns, hold 0.1278 ns, 2.8 ps below the single-corner figure:
at the fast corner the two-corner session loads the nets with the slow
view's pin capacitances (10.30 against 10.70 fF on the clock port, where
sg13g2_buf_4's input is 3.6 fF in the slow view and 4.1 fF in the fast).
No slew, capacitance or fanout violator is reported at either corner; the
bench does not judge them.

Time of the flow (`/usr/bin/time` around the make, build/flow/flow.time):
CPU 86.1 s user + 18.4 s system = 104.5 CPU-seconds, wall 89.7 s, peak
memory 0.63 GB; the whole `signoff sim` 91.6 s wall. Detailed routing is the
largest step (30 s wall, 36.5 CPU-seconds, four iterations); the rest is
spread over the other steps and the flow's own start-up of each step. The
two STA sessions add a few seconds. An earlier run of the same design, with
the machine loaded by other runs, took 103.4 CPU-seconds and 85.6 s wall.

Netlists: synthesised build/flow/results/ihp-sg13g2/lna_ctrl/base/1_2_yosys.v;
final build/flow/results/ihp-sg13g2/lna_ctrl/base/6_final.v (6_final.odb,
6_final.spef and 6_final.gds beside it).

## Failures met

- A Metal3 spacing violation between the clk pin and VDD that the detailed
  router took 19 iterations to clear: 97 s of routing and 224 CPU-seconds
  for the whole flow (at CORE_UTILIZATION = 35), against 12 s of routing on
  a smaller test design. Cause:
  the pin sat on the left edge on Metal3 beside a row's via stack from the
  Metal1 rail up to the power ring's TopMetal1 side, which stands 1-6 um
  inside the die on the left and right edges. Fix: pins on the top and
  bottom edges only, where the ring (TopMetal2) has no stacks down to
  Metal1. Routing then ended clean in four iterations.
- The first STA script failed its annotation check on one driver without
  parasitics: clkload0/Y, a dummy load of the clock tree whose output drives
  no net. Fix: drivers without a net or without loads are not counted; any
  other unannotated driver still fails the run.

## Not run or not judged

- The flow's KLayout DRC and LVS (`make drc`, `make lvs`) are not run; the
  locked rows ask for routing violations and slack only.
- Slew, capacitance and fanout limits are reported (sta/*.rpt) but not
  judged by the bench.
- The typical corner is not timed.
