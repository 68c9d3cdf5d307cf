#!/usr/bin/env bash
# lo_align_ctrl through the kit's OpenROAD flow, then timed at each corner alone
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/lo_align_ctrl/base
logs=$work/logs/ihp-sg13g2/lo_align_ctrl/base

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# The flow keeps its own make flags, so a parallel parent make cannot run its steps side by side.
unset MAKEFLAGS MFLAGS MAKELEVEL

flow_make() {
    env -u TIMING_CORNER make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$@"
}

rm -rf "$work"
mkdir -p "$work"

# Stock flow
if ! flow_make finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Timing
# Each corner takes the Liberty files that the flow repaired against.
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    liberty=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$liberty" ]; then
        echo "error: the flow names no $variable" >&2
        exit 1
    fi
    if ! TIMING_CORNER=$corner LIBERTY=$liberty RESULTS=$results SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -threads 1 -exit flow/timing.tcl \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "error: timing at $corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

python3 -m lo_align.flow "$logs/5_2_route.json" "$work/timing_slow.log" "$work/timing_fast.log"
