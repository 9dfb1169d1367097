#!/usr/bin/env bash
# rx_digital through the stock ORFS flow, then a timing report for each corner
# on its own. Usage: flow/run.sh [WORK_HOME], default build/flow.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow directory}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# Yosys's abc hangs when TMPDIR is long
export TMPDIR=/tmp
# Two threads unless NUM_CORES says otherwise: in sign-off the flow shares the
# machine with single-threaded benches, and the same run took 46.8 CPU minutes
# on 2 threads and 54.4 on 8 (flow note). Sign-off's OMP_NUM_THREADS=1 is not
# used, since one thread would route for over an hour.
cores=${NUM_CORES:-2}

mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores"

# The flow times both corners in one session, where a divided clock takes the
# slow corner's latency up to its divider at the fast corner too. We time the
# routed layout once more with one corner loaded at a time.
results=$work/results/sky130hd/rx_digital/base
reports=$work/reports/sky130hd/rx_digital/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CORNER_NAME=$corner CORNER_LIB=$lib RESULTS_DIR=$results REPORT=$reports/6_corner_$corner.rpt \
        PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd RX_DIGITAL_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/corner_report.tcl" \
        > "$work/logs/sky130hd/rx_digital/base/6_corner_$corner.log" 2>&1
done
