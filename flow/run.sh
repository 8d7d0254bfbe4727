#!/bin/sh
# Stock ORFS flow for the state machine, then its routed figures
set -euo pipefail

root=$(pwd)
out=${SIGNOFF_DIR:-build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
results=$out/results/ihp-sg13g2/duty_cycle_fsm/base
logs=$out/logs/ihp-sg13g2/duty_cycle_fsm/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Stock flow, from scratch
# KLayout, Yosys and Qt write settings under HOME and XDG_RUNTIME_DIR, so both
# point into the output folder to keep the run from writing anywhere else.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
mkdir -p "$out/home" "$out/runtime"
chmod 700 "$out/runtime"
if ! (cd "$out" && HOME=$out/home XDG_RUNTIME_DIR=$out/runtime \
        make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" NUM_CORES=2 finish) > "$out/flow.log" 2>&1; then
    tail -20 "$out/flow.log" >&2
    fail "the stock flow failed, see $out/flow.log"
fi

# Slack at each corner
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
            openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
            > "$out/timing_$corner.log" 2>&1; then
        tail -20 "$out/timing_$corner.log" >&2
        fail "timing at the $corner corner failed, see $out/timing_$corner.log"
    fi
done

# Route and cell figures from the flow's metrics
python3 - "$logs/5_2_route.json" "$logs/6_report.json" > "$out/metrics.log" <<'PYTHON'
import json, sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
print("route_violations =", route["detailedroute__route__drc_errors"])
print("cell_count =", final["finish__design__instance__count__stdcell"])
print("cell_area_um2 =", final["finish__design__instance__area__stdcell"])
PYTHON

# Every figure exactly once, and a number, before any is printed
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
: > "$out/figures.log"
for name in slack_slow_ns setup_slow_ns hold_slow_ns slack_fast_ns setup_fast_ns hold_fast_ns \
        route_violations cell_count cell_area_um2; do
    lines=$(cat "$out"/timing_*.log "$out/metrics.log" | grep -E "^$name = " || true)
    count=$(printf '%s' "$lines" | grep -c . || true)
    [ "$count" -eq 1 ] || fail "$name printed $count times"
    printf '%s\n' "$lines" | grep -Eq "^$name = $number\$" || fail "cannot read $name from '$lines'"
    printf '%s\n' "$lines" >> "$out/figures.log"
done
cat "$out/figures.log"
