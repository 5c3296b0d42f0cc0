#!/bin/sh
# Runs the stock ORFS flow on the controller up to the final report, then times slow and fast
set -eu

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
mkdir -p "$out"
export WORK_HOME="$out/orfs"

# make lvs fails as installed, so the flow ends at finish
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 finish >"$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "flow: ORFS failed, see $out/flow.log" >&2
    exit 1
fi

results="$WORK_HOME/results/asap7/strobe_ctrl/base"
logs="$WORK_HOME/logs/asap7/strobe_ctrl/base"
export RESULTS_DIR="$results" LOG_DIR="$logs" PLATFORM_DIR="$FLOW_HOME/platforms/asap7"
for corner in SLOW FAST TYPICAL; do
    libs=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" print-${corner}_LIB_FILES | sed -n "s/^${corner}_LIB_FILES: //p")
    test -n "$libs" || { echo "flow: no ${corner} libraries" >&2; exit 1; }
    export ${corner}_LIB_FILES="$libs"
done
export TIMING_FILE="$out/controller_timing.sp" TIMING_COMMITTED="$root/flow/controller_timing.sp"
openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$out/report.log" 2>&1 || {
    tail -n 20 "$out/report.log"
    echo "flow: timing report failed" >&2
    exit 1
}
grep -E '^[a-z_0-9]+ = ' "$out/report.log"
