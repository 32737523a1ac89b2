#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=sky130hd/logpv_sequencer/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A liberty=([slow]=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib)

# stale reports must never be read, so every run starts from synthesis
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/logpv_sequencer
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
        > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow_wall_s = $(( $(date +%s) - start ))"

for corner in slow fast; do
    LOGPV_RESULTS="$work/results/$design" LOGPV_CORNER=$corner LOGPV_LIBERTY="${liberty[$corner]}" \
        LOGPV_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
        tail -20 "$work/timing_$corner.log"
        echo "timing at the $corner corner failed" >&2
        exit 1
    }
done

python3 "$root/scripts/flow_report.py" \
    --route-log "$work/logs/$design/5_2_route.log" \
    --drc "$work/reports/$design/5_route_drc.rpt" \
    --finish "$work/reports/$design/6_finish.rpt" \
    "$work/timing_slow.log" "$work/timing_fast.log"
