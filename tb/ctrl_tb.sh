#!/bin/sh
# Command bench of the control block: compiles rtl/lna_ctrl.sv with its
# self-checking bench (tb/ctrl_tb.sv, reference model tb/ctrl_ref.sv) by
# Icarus, runs it and prints its log, whose last lines are
#   checks = N, mismatches = N, reset_unknown = N.
# Exits non-zero when the compilation or the simulation fails or when any of
# the three lines is missing. Runs from the project's root; works in
# $SIGNOFF_DIR, or build/ctrl when that is unset. Extra arguments go to vvp
# (e.g. +seed=2; the default seed is fixed in the bench).

out=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$out" || exit 1
vvp_file=$out/ctrl_tb.vvp
log=$out/ctrl_tb.log

for f in rtl/lna_ctrl.sv tb/ctrl_ref.sv tb/ctrl_tb.sv; do
    if [ ! -f "$f" ]; then
        echo "ctrl_tb: $f not found (run from the project's root)" >&2
        exit 1
    fi
done
command -v iverilog >/dev/null 2>&1 || { echo "ctrl_tb: iverilog not found" >&2; exit 1; }
command -v vvp >/dev/null 2>&1 || { echo "ctrl_tb: vvp not found" >&2; exit 1; }

if ! iverilog -g2012 -Wall -o "$vvp_file" -s ctrl_tb \
        rtl/lna_ctrl.sv tb/ctrl_ref.sv tb/ctrl_tb.sv; then
    echo "ctrl_tb: compilation failed" >&2
    exit 1
fi

vvp -n "$vvp_file" "$@" >"$log" 2>&1
rc=$?
cat "$log"
if [ $rc -ne 0 ]; then
    echo "ctrl_tb: simulation failed (vvp exit status $rc)" >&2
    exit 1
fi

status=0
for name in checks mismatches reset_unknown; do
    n=$(grep -cE "^$name = [0-9]+\$" "$log")
    if [ "$n" -ne 1 ]; then
        echo "ctrl_tb: the line '$name = N' was printed $n times, not once" >&2
        status=1
    fi
done
exit $status
