#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow, then its route and slack figures
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() {
    echo "error: $*" >&2
    exit 1
}

[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n "${PDK_ROOT:-}" && -d "$PDK_ROOT/sky130A" ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

work=$root/build/flow
logs=$work/report
cores=${NUM_CORES:-2}
flow=(-f "$FLOW_HOME/Makefile" "DESIGN_CONFIG=$root/flow/config.mk" "WORK_HOME=$work" "NUM_CORES=$cores")

setting() {
    local value
    value=$(cd "$work" && make -s "${flow[@]}" "print-$1" | sed -n "s/^$1: //p")
    [[ -n "$value" ]] || fail "the flow has no $1"
    echo "$value"
}

rm -rf "$work"
mkdir -p "$logs"

# The flow must see the slow port budget
unset TRIM_SAR_CORNER

# Synthesis to the final database
if ! (cd "$work" && make "${flow[@]}" > "$work/flow.log" 2>&1); then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow stopped, see build/flow/flow.log"
fi

results=$(setting RESULTS_DIR)
export FLOW_RESULTS=$results
export TRIM_SAR_SDC=$root/flow/trim_sar.sdc
for file in 6_final.odb 6_final.spef; do
    [[ -s "$results/$file" ]] || fail "the flow left no $file"
done

# Timing, one corner a session
for corner in slow fast; do
    liberty=$(setting "${corner^^}_LIB_FILES")
    TRIM_SAR_CORNER=$corner FLOW_LIBERTY=$liberty \
        openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/report.tcl" > "$logs/$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped, see build/flow/report/$corner.log"
done

# Design rules of the routed database
FLOW_DRC_REPORT=$logs/route_drc.rpt \
    openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/route_check.tcl" > "$logs/route.log" 2>&1 \
    || fail "the design-rule check stopped, see build/flow/report/route.log"

python3 "$root/flow/figures.py" --slow "$logs/slow.log" --fast "$logs/fast.log" \
    --route "$logs/route.log" --drc "$logs/route_drc.rpt"
