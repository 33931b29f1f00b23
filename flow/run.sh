#!/usr/bin/env bash
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"

# Every run starts from an empty work folder, so that no report of an earlier run is read.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# RTL TO GDS AND DRC
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" NUM_CORES=2 all drc) > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log"
  echo "flow failed after $(( $(date +%s) - start )) s, see $work/flow.log"
  exit 1
fi
echo "flow finished in $(( $(date +%s) - start )) s, log in $work/flow.log"
