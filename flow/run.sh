#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
sources=(rtl/sequencer.sv flow/activity_tb.sv flow/config.mk flow/constraint.sdc flow/cts.tcl flow/run.sh flow/sta.tcl)
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"

# the checksums are taken before the run, so a source edited during it leaves the results stale
checksums=$(cd "$root" && sha256sum "${sources[@]}")

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc can hang with a long TMPDIR
export TMPDIR=/tmp
export XDG_RUNTIME_DIR=$work/runtime
mkdir -m 700 "$XDG_RUNTIME_DIR"
export NUM_CORES=${NUM_CORES:-2}

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish sequencer_reports > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

echo "$(( $(date +%s) - start ))" > seconds
echo "$checksums" > sources.sha256
