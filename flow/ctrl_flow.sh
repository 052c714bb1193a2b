#!/bin/sh
# lna_ctrl through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2),
# from the project's root:  sh flow/ctrl_flow.sh
#
# 1. Runs the flow afresh, synthesis to detailed routing and the final report
#    (make ... finish), on rtl/lna_ctrl.sv of this tree with flow/config.mk
#    and flow/constraint.sdc, two threads. Everything it writes lies under
#    build/flow/; its output is logged to build/flow/flow.log.
# 2. Reads the violations left after detailed routing from the router's own
#    log (its last "Number of violations" line).
# 3. The flow's final report gives one worst slack over both corners together,
#    not each corner's. So each corner's worst slack comes from OpenROAD's own
#    STA (flow/corner_sta.tcl), one session for each corner with only that
#    corner's Liberty loaded, on the flow's 6_final.odb and its extracted
#    6_final.spef, with flow/constraint.sdc and its 5 % derate: the worst
#    slack over all paths, max delay for setup and min delay for hold. The
#    lower of the two corners is held against the flow's own final figures
#    (within 0.05 ns), so that the sessions are known to time the same design.
#
# Prints exactly these figures, in ns where timed:
#   route_violations, setup_slack_slow_ns, hold_slack_slow_ns,
#   setup_slack_fast_ns, hold_slack_fast_ns
# and exits non-zero, naming what is missing, when the flow fails or a log,
# a report or a number is missing or cannot be read.

set -u

fail() {
  echo "ctrl_flow: FAIL: $*" >&2
  exit 1
}

ROOT=$(pwd)
[ -f "$ROOT/flow/config.mk" ] || fail "flow/config.mk not found: run from the project's root"
[ -f "$ROOT/flow/constraint.sdc" ] || fail "flow/constraint.sdc not found"
[ -f "$ROOT/flow/corner_sta.tcl" ] || fail "flow/corner_sta.tcl not found"
[ -f "$ROOT/rtl/lna_ctrl.sv" ] || fail "rtl/lna_ctrl.sv not found"
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the stock OpenROAD-flow-scripts' flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME=$FLOW_HOME"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make openroad yosys python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done

LIBDIR=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
SLOW_LIB=$LIBDIR/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB=$LIBDIR/sg13g2_stdcell_fast_1p32V_m40C.lib
[ -f "$SLOW_LIB" ] || fail "slow Liberty $SLOW_LIB not found"
[ -f "$FAST_LIB" ] || fail "fast Liberty $FAST_LIB not found"

# The folders that flow/config.mk gives the flow (WORK_HOME = build/flow).
OUT=$ROOT/build/flow
SUB=ihp-sg13g2/lna_ctrl/base
LOGS=$OUT/logs/$SUB
REPORTS=$OUT/reports/$SUB
RESULTS=$OUT/results/$SUB
STA=$OUT/sta

# A fresh run: nothing of an earlier run is read.
rm -rf "$OUT/logs" "$OUT/objects" "$OUT/reports" "$OUT/results" "$STA" \
  "$OUT/flow.log" "$OUT/flow.time" "$OUT/flow_home_new.txt"
mkdir -p "$OUT" "$STA" || fail "cannot create $OUT"

RTL_SHA=$(sha256sum "$ROOT/rtl/lna_ctrl.sv" | cut -d' ' -f1)
echo "ctrl_flow: rtl/lna_ctrl.sv sha256 $RTL_SHA"
echo "ctrl_flow: running the stock flow (log: build/flow/flow.log)"

# A mark to show that the flow writes nothing into FLOW_HOME.
STAMP=$OUT/.flow_start
: > "$STAMP" || fail "cannot write $STAMP"

# The flow's make must not inherit the variables of a make that called this
# script (make flow CORNER=...): those would override the flow's own.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
set -- make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
  FLOW_VARIANT=base NUM_CORES=2 finish
if [ -x /usr/bin/time ]; then
  /usr/bin/time -o "$OUT/flow.time" \
    -f 'CPU user %U s, system %S s; wall %e s; peak memory %M kB' \
    "$@" > "$OUT/flow.log" 2>&1
  status=$?
else
  echo "ctrl_flow: /usr/bin/time not found: the flow's CPU time is not recorded"
  "$@" > "$OUT/flow.log" 2>&1
  status=$?
fi
if [ "$status" -ne 0 ]; then
  tail -n 30 "$OUT/flow.log" >&2
  fail "the stock flow exited with status $status (build/flow/flow.log)"
fi

find "$FLOW_HOME" -newer "$STAMP" -print > "$OUT/flow_home_new.txt" \
  || fail "cannot search FLOW_HOME for files the flow wrote"
[ ! -s "$OUT/flow_home_new.txt" ] \
  || fail "the flow wrote into FLOW_HOME: $(head -n 5 "$OUT/flow_home_new.txt")"

[ "$(sha256sum "$ROOT/rtl/lna_ctrl.sv" | cut -d' ' -f1)" = "$RTL_SHA" ] \
  || fail "rtl/lna_ctrl.sv changed while the flow ran"

for f in "$RESULTS/1_2_yosys.v" "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" \
  "$RESULTS/6_final.v" "$LOGS/5_2_route.log" "$LOGS/6_report.log" \
  "$LOGS/6_report.json" "$REPORTS/6_finish.rpt"; do
  [ -s "$f" ] || fail "the flow left no ${f#"$ROOT"/}"
done

# Violations after detailed routing: the router's last count.
grep -q 'DRT-0198\] Complete detail routing' "$LOGS/5_2_route.log" \
  || fail "detailed routing did not complete (no DRT-0198 in 5_2_route.log)"
VIOL=$(sed -n 's/.*DRT-0199\][[:space:]]*Number of violations = \([0-9][0-9]*\)\..*/\1/p' \
  "$LOGS/5_2_route.log" | tail -n 1)
[ -n "$VIOL" ] || fail "no 'Number of violations' line (DRT-0199) in 5_2_route.log"

# Each corner's worst slacks, one OpenROAD session for each corner.
sta_corner() {
  corner=$1
  lib=$2
  CTRL_STA_CORNER=$corner CTRL_STA_LIB=$lib \
    CTRL_STA_ODB=$RESULTS/6_final.odb CTRL_STA_SPEF=$RESULTS/6_final.spef \
    CTRL_STA_SDC=$ROOT/flow/constraint.sdc CTRL_STA_REPORT=$STA/$corner.rpt \
    openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/corner_sta.tcl" \
    > "$STA/$corner.log" 2>&1
  rc=$?
  if [ "$rc" -ne 0 ]; then
    cat "$STA/$corner.log" >&2
    fail "OpenROAD's STA at the $corner corner exited with status $rc (build/flow/sta/$corner.log)"
  fi
}
sta_value() {
  v=$(sed -n "s/^ctrl_sta $1 $2 \\([-+0-9.eE]*\\)\$/\\1/p" "$STA/$1.log" | tail -n 1)
  [ -n "$v" ] || fail "no $2 slack in build/flow/sta/$1.log"
  echo "$v"
}
sta_corner slow "$SLOW_LIB"
sta_corner fast "$FAST_LIB"
SETUP_SLOW=$(sta_value slow setup_ns) || exit 1
HOLD_SLOW=$(sta_value slow hold_ns) || exit 1
SETUP_FAST=$(sta_value fast setup_ns) || exit 1
HOLD_FAST=$(sta_value fast hold_ns) || exit 1

# The flow's own final figures (both corners in one session), for the check
# that the STA sessions time the same design.
FLOW_WS=$(python3 - "$LOGS/6_report.json" <<'EOF'
import json, math, sys
metrics = json.load(open(sys.argv[1]))
out = []
for key in ("finish__timing__setup__ws", "finish__timing__hold__ws"):
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit("6_report.json has no finite %s" % key)
    out.append("%.4f" % value)
print(" ".join(out))
EOF
) || fail "the flow's final slack could not be read from 6_report.json"
python3 - "$FLOW_WS" "$SETUP_SLOW" "$SETUP_FAST" "$HOLD_SLOW" "$HOLD_FAST" <<'EOF' || fail "each corner's STA disagrees with the flow's final report"
import sys
flow_setup, flow_hold = (float(x) for x in sys.argv[1].split())
setup = min(float(sys.argv[2]), float(sys.argv[3]))
hold = min(float(sys.argv[4]), float(sys.argv[5]))
print("ctrl_flow: the flow's final report, both corners in one session: "
      "worst setup slack %.4f ns, worst hold slack %.4f ns" % (flow_setup, flow_hold))
bad = [name for name, ours, theirs in (("setup", setup, flow_setup), ("hold", hold, flow_hold))
       if abs(ours - theirs) > 0.05]
if bad:
    sys.exit("ctrl_flow: worst %s slack of the corners differs from the flow's by more than 0.05 ns"
             % " and ".join(bad))
EOF

echo "ctrl_flow: synthesised netlist build/flow/results/$SUB/1_2_yosys.v, final netlist build/flow/results/$SUB/6_final.v"
[ -s "$OUT/flow.time" ] && echo "ctrl_flow: flow $(tail -n 1 "$OUT/flow.time")"
echo "route_violations = $VIOL"
echo "setup_slack_slow_ns = $SETUP_SLOW"
echo "hold_slack_slow_ns = $HOLD_SLOW"
echo "setup_slack_fast_ns = $SETUP_FAST"
echo "hold_slack_fast_ns = $HOLD_FAST"
