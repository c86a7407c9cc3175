#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" MEGMIRA_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log"
  exit 1
fi

python3 flow/reports.py "$work/logs/sky130hd/megmira_seq/base/5_2_route.log" \
  "$work/reports/sky130hd/megmira_seq/base/megmira_corners.rpt"
