#!/usr/bin/env bash
# The sequencer through the stock OpenROAD flow, routed and reported, into build/flow or the folder given
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
work="$(realpath -m "${1:-$root/build/flow}")"

[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts at $FLOW_HOME" >&2; exit 1; }
for tool in make python3 klayout "$FLOW_HOME/../tools/install/OpenROAD/bin/openroad" \
            "$FLOW_HOME/../tools/install/yosys/bin/yosys"; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed on this machine" >&2; exit 1; }
done

# Every run starts afresh, so that no report of an earlier run can be read as this one's.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish
