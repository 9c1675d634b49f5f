#!/usr/bin/env bash
# gribuf_ctrl through the stock OpenROAD flow on ihp-sg13g2, then its violations, slacks and size
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
# in the run folder that signoff gives, so that two runs never share one
work=${SIGNOFF_DIR:-$root/build/flow}/work

# 'flow/run.sh size' stops after the stock flow and prints the area and cells alone, for a build
# that needs only the routed netlist
mode=${1:-all}
case $mode in all | size) ;; *) echo "usage: flow/run.sh [size]" >&2; exit 1 ;; esac

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# Tools
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not point at the OpenROAD flow"
for tool in make openroad yosys klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=base NUM_CORES=1 "$@"
}

flow_variable() {
    local line
    line=$(cd "$work" && orfs -s "print-$1") || fail "the flow can't give $1"
    line=${line#"$1: "}
    [ -n "$line" ] || fail "the flow has no $1"
    echo "$line"
}

# Stock flow, RTL to GDS
# The flow drops a few files into the folder that it runs in, so it runs in its own.
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && orfs finish) > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)
platform=$(flow_variable PLATFORM_DIR)

if [ "$mode" = size ]; then
    python3 "$root/flow/figures.py" --size-only --final "$logs/6_report.json" || fail "the size could not be read"
    exit 0
fi

# KLayout DRC
# Density rules are left out, because they are met at chip level once the whole die is filled.
if ! klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
    -rd threads=1 -rd densityRules=false -r "$platform/drc/sg13g2_maximal.lydrc" \
    > "$work/drc.log" 2>&1; then
    tail -n 20 "$work/drc.log" >&2
    fail "KLayout DRC failed, see $work/drc.log"
fi

# Timing, one corner at a time
for corner in slow fast; do
    libs=$(flow_variable "${corner^^}_LIB_FILES")
    if ! TIMING_LIBS=$libs TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
        TIMING_SDC=$root/flow/constraint.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.rpt" 2>&1; then
        tail -n 20 "$work/timing_$corner.rpt" >&2
        fail "timing at the $corner corner failed, see $work/timing_$corner.rpt"
    fi
done

# Figures
python3 "$root/flow/figures.py" --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt" \
    --route "$logs/5_2_route.json" --final "$logs/6_report.json" --drc "$work/drc.lyrdb" \
    || fail "the figures could not be read"
