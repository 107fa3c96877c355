#!/usr/bin/env bash
# ==============================================================================
# run.sh    pll_ctrl through the stock OpenROAD flow
# ==============================================================================
# Usage: flow/run.sh [WORK]    (default build/flow; NUM_CORES, default 2)

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "run.sh: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

# The flow's tools write into their working folder, so make runs in ours
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
