#!/usr/bin/env bash
# synth_ctrl through the stock flow: flow/run.sh [work folder, default build/flow]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
target=${FLOW_TARGET:-finish}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# a fresh run every time, since the flow's make does not track config.mk
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 "$target"
