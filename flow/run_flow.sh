#!/bin/sh
# Place and route hesfuse_sequencer in the stock OpenROAD flow (sky130hd) and print its figures
set -eu

: "${FLOW_HOME:?seq_flow: FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?seq_flow: PDK_ROOT must name the PDK}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/hesfuse_sequencer/base
logs=$work/logs/sky130hd/hesfuse_sequencer/base
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
mkdir -p "$work"

# Yosys's abc can hang with a long TMPDIR.
export SEQUENCER_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 TMPDIR=/tmp

if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log"
  echo "seq_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

RESULTS="$results" openroad -no_init -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 || {
  tail -n 20 "$work/slack.log"
  echo "seq_flow: timing failed, see $work/slack.log" >&2
  exit 1
}
grep '^slack ' "$work/slack.log"
slack=$(sed -n 's/^worst_slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$work/slack.log")

violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json" 2>/dev/null) || violations=""

case $slack in "") echo "seq_flow: no worst slack in $work/slack.log" >&2; exit 1 ;; esac
case $violations in ''|*[!0-9]*) echo "seq_flow: no route violation count in $logs/5_2_route.json" >&2; exit 1 ;; esac
echo "worst_slack_ns = $slack"
echo "route_violations = $violations"
