#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  stock ORFS flow of the gain controller, up to the final report
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

design="$(cd "$(dirname "$0")" && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
final_log="$work/logs/ihp-sg13g2/gain_controller/base/6_report.log"

# Every run starts afresh, so the flow always reads the present RTL.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow stops at its final report, so no GDS is merged and the flow's
# own LVS is not run.
export NUM_CORES=1
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" \
    "$final_log" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the ORFS flow failed, see $work/flow.log" >&2
    exit 1
}
