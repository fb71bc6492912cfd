#!/usr/bin/env bash
# Stock sky130hd flow for adc_logic in build/flow. Prints the routing and antenna violations and
# the worst setup and hold slack at the slow and fast library corners.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=$root/build/flow
design=sky130hd/adc_logic/base

fail() {
    echo "flow_bench: $*" >&2
    exit 1
}

# Start clean, so that make can't keep results from older sources.
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-2}

start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    fail "the flow stopped; see $work/flow.log"
fi
echo "flow_bench: flow took $(( $(date +%s) - start )) s" >&2

reports=$work/reports/$design
logs=$work/logs/$design

# routing DRC and antenna violations after detailed routing, from the router's metrics
metrics=$logs/5_2_route.json
[[ -f $metrics ]] || fail "no $metrics"
violations=$(python3 - "$metrics" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"] + metrics["detailedroute__antenna__violating__nets"])
PY
) || fail "no violation counts in $metrics"

# slack at each corner
slack=$reports/6_corner_slack.rpt
[[ -f $slack ]] || fail "no $slack"
figure() {
    local value
    value=$(awk -v check="$1" -v corner="$2" '$1 == check && $2 == corner { print $3 }' "$slack")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $1 slack at the $2 corner in $slack"
    echo "$value"
}
setup_slow=$(figure setup slow) || exit 1
hold_slow=$(figure hold slow) || exit 1
setup_fast=$(figure setup fast) || exit 1
hold_fast=$(figure hold fast) || exit 1

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
