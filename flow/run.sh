#!/bin/sh
# The calibration logic through the stock OpenROAD flow, then its figures.
# Work folder: the argument, else $SIGNOFF_DIR/orfs under signoff, else build/flow.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -gt 0 ]; then
    work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/orfs
else
    work=$root/build/flow
fi
: "${FLOW_HOME:=/opt/orfs/flow}"
rm -rf "$work"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# FLOW
if ! TMPDIR=/tmp make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow: the OpenROAD flow stopped, see $work/flow.log"
    exit 1
fi

# FIGURES
logs=$work/logs/sky130hd/gg_cal/base
tclsh "$root/scripts/flow_figures.tcl" "$logs/5_2_route.json" "$logs/6_report.json"
