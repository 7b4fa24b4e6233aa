#!/usr/bin/env bash
# Usage: flow/run_flow.sh [WORK_FOLDER]   (default build/flow)
# make lvs is left out because the flow's LVS step fails as installed.
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$project/build/flow}

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point to the kit}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

export TMPDIR=/tmp
exec make -C "$FLOW_HOME" \
	DESIGN_CONFIG="$project/flow/config.mk" \
	WORK_HOME="$work" \
	NUM_CORES=1 \
	finish
