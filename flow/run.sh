#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_DIR" >&2
    exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow/run.sh: FLOW_HOME does not name an OpenROAD flow folder" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
export TMPDIR=/tmp
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# FLOW
"${orfs[@]}" finish

# TIMING AT EACH CORNER
# The two sessions run side by side, one thread each, and either one failing fails the script.
pids=()
for corner in slow fast; do
    ROCPET_CORNER=$corner "${orfs[@]}" NUM_CORES=1 run RUN_SCRIPT="$root/flow/report.tcl" \
        RUN_LOG_NAME_STEM="7_timing_$corner" > "$work/timing_$corner.log" 2>&1 &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
cat "$work/timing_slow.log" "$work/timing_fast.log"
exit $status
