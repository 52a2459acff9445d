#!/usr/bin/env bash
# Trim-search controller place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
logs=$work/logs/ihp-sg13g2/trim_search/base
reports=$work/reports/ihp-sg13g2/trim_search/base

# start afresh, so that no earlier run's reports are read
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run the stock flow to the final report
# One thread keeps the CPU time lowest, which the CI budget counts.
echo "flow: OpenROAD-flow-scripts on rtl/trim_search.sv in $work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 finish > flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow: make failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: routed"

# print the figures
python3 "$root/flow/figures.py" "$logs/5_2_route.log" "$reports/worst_slack.rpt"
