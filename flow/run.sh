#!/bin/bash
# usage: flow/run.sh [work folder]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build}/flow}")
export TMPDIR=/tmp

orfs=(make -C "$FLOW_HOME" --no-print-directory
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1)

fail() {
    tail -n 30 "$1" >&2
    echo "flow: $2, see $1" >&2
    exit 1
}

# every run starts from synthesis
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
"${orfs[@]}" route > "$work/route.log" 2>&1 || fail "$work/route.log" "route failed"

"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=alsrep_report \
    > "$work/report.log" 2>&1 || fail "$work/report.log" "timing report failed"

figures=$(grep -E '^(setup_slack_ns|hold_slack_ns|route_violations) = -?[0-9.]+$' "$work/report.log" || true)
[ "$(wc -l <<< "$figures")" -eq 3 ] || fail "$work/report.log" "figures missing from the report"
echo "$figures"
