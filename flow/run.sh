#!/usr/bin/env bash
# Logic flow on sky130hd
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
work="$(mkdir -p "$work" && cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Run the stock flow to the final report
echo "flow: running ORFS on funistim_ctrl in $work"
start=$(date +%s)
orfs=(make -f "$FLOW_HOME/Makefile" -C "$work" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
      FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}")
"${orfs[@]}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log"; echo "flow: ORFS failed" >&2; exit 1; }
echo "flow: ORFS done in $(( $(date +%s) - start )) s"

# Time the routed design at each library corner
echo "flow: timing the routed design"
rm -f "$work/timing.rpt"
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=timing > "$work/timing.log" 2>&1 \
    || { tail -n 20 "$work/timing.log"; echo "flow: timing failed" >&2; exit 1; }

# Read the figures from the reports
cd "$root"
python3 -m funistim.flow_report "$work"
