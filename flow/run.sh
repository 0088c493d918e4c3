#!/usr/bin/env bash
# LAKRO search logic through the stock OpenROAD flow
set -eu

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Start from an empty work folder, because a stale result would stop make early
rm -rf "$work"
mkdir -p "$work"

echo "running the flow for lakro_cal in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "ERROR: the flow failed, see $work/flow.log" >&2; exit 1; }
echo "flow finished, results in $work/results/sky130hd/lakro_cal/base"
