#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    kitspan_ctrl through the ORFS asap7 flow and STA
# ----------------------------------------------------------------------------
# usage: flow/run.sh [work folder, build/flow by default]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=${1:-$here/../build/flow}
cores=${KITSPAN_FLOW_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: no OpenROAD-flow-scripts at FLOW_HOME ('${FLOW_HOME:-}')" >&2
    exit 1
fi

# Yosys's abc can hang on a long TMPDIR, and a calling make must not hand
# its job server down to the flow's.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

mkdir -p "$work"
cd "$work"
rm -rf logs objects reports results flow.log sta_*.log
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# ----------------------------------------------------------------------------
# Synthesis, place and route
# ----------------------------------------------------------------------------
if ! "${flow[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "run.sh: the flow failed, log $work/flow.log" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# STA, one corner loaded at a time
# ----------------------------------------------------------------------------
for corner in slow fast typical; do
    case $corner in
        slow)    libs=SLOW_LIB_FILES ;;
        fast)    libs=FAST_LIB_FILES ;;
        typical) libs=TC_NLDM_LIB_FILES ;;
    esac
    list=$("${flow[@]}" -s "print-$libs" | sed -n "s/^$libs: //p")
    if ! KITSPAN_STA_CORNER=$corner KITSPAN_STA_LIBS=$list \
         KITSPAN_STA_RESULTS=$work/results/asap7/kitspan_ctrl/base \
         openroad -no_init -no_splash -exit -threads 1 "$here/sta.tcl" > "sta_$corner.log" 2>&1; then
        tail -n 30 "sta_$corner.log" >&2
        echo "run.sh: STA at $corner failed, log $work/sta_$corner.log" >&2
        exit 1
    fi
done
