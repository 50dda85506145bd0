#!/bin/bash
# Runs the logic through OpenROAD-flow-scripts, synthesis to the routed and reported design
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

# Every run starts afresh
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores" \
    "$work/logs/sky130hd/caddis_logic/base/6_report.log"
