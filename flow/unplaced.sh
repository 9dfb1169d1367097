#!/usr/bin/env bash
# Unplaced timing check of rx_digital: the flow's own synthesis, then OpenROAD
# with buffered fanout and ideal clocks. Usage: flow/unplaced.sh [WORK], default
# build/timing.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/timing}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Yosys's abc hangs when TMPDIR is long
export TMPDIR=/tmp

# a fresh synthesis every time, so that no stale netlist is timed
rm -rf "$work/orfs" "$work/unplaced.rpt"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" NUM_CORES=1 synth \
        > "$work/synth.log" 2>&1; then
    tail -n 20 "$work/synth.log"
    echo "unplaced: synthesis failed (see $work/synth.log)"
    exit 1
fi

if ! SYNTH_ODB=$work/orfs/results/sky130hd/rx_digital/base/1_synth.odb RX_DIGITAL_SDC=$root/flow/constraint.sdc \
        REPORT=$work/unplaced.rpt openroad -no_init -no_splash -threads 1 -exit "$root/flow/unplaced.tcl" \
        > "$work/openroad.log" 2>&1; then
    tail -n 20 "$work/openroad.log"
    echo "unplaced: OpenROAD failed (see $work/openroad.log)"
    exit 1
fi

python3 "$root/flow/unplaced.py" "$work/unplaced.rpt" | tee "$work/table.txt"
