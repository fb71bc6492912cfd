#!/usr/bin/env bash
# DVDD current of the routed adc_logic: a gate-level Icarus run at 2.56 MHz with random
# comparator levels gives the switching activity, and OpenSTA turns it into power at the typical
# (1.8 V) and fast (1.95 V) library corners. Needs the results of scripts/flow_bench.sh.
# With --levels FILE the levels come from that file instead, with the timing and averaging window
# of the logic_current bench (--clocks N of them), and --out DIR moves the results.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
results=build/flow/results/sky130hd/adc_logic/base
out=build/logic/power
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
plusargs=()

fail() {
    echo "logic_power: $*" >&2
    exit 1
}

while (($#)); do
    case $1 in
        --levels) plusargs+=("+levels=$root/$2"); shift 2 ;;
        --clocks) plusargs+=("+clocks=$2"); shift 2 ;;
        --out) out=$2; shift 2 ;;
        *) fail "unknown argument $1" ;;
    esac
done

[[ -f $results/6_final.v && -f $results/6_final.spef ]] || fail "no routed netlist in $results; run scripts/flow_bench.sh first"
mkdir -p "$out"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s adc_logic_activity_tb -o "$out/activity.vvp" \
    tests/logic/adc_logic_activity_tb.sv "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
    > "$out/activity_build.log" 2>&1 || { tail -20 "$out/activity_build.log" >&2; fail "the gate-level bench did not build"; }
(cd "$out" && vvp -n activity.vvp "${plusargs[@]}" > activity_run.log 2>&1) || { tail "$out/activity_run.log" >&2; fail "the gate-level bench did not finish"; }
grep -q '^activity: [0-9]* cycles dumped' "$out/activity_run.log" || fail "no activity dump"

LOGIC_RESULTS=$results LOGIC_VCD=$out/activity.vcd openroad -no_init -exit flow/power.tcl > "$out/power.log" 2>&1 \
    || { tail -20 "$out/power.log" >&2; fail "the power report failed"; }
grep -q '^unannotated *0$' "$out/power.log" || fail "some pins have no simulated activity; see $out/power.log"

current() {
    local watts
    watts=$(awk -v corner="$1" '$1 == "corner" { here = ($2 == corner) } here && $1 == "Total" && NF == 6 { print $5 }' "$out/power.log")
    [[ -n $watts ]] || fail "no total power at the $1 corner in $out/power.log"
    awk -v watts="$watts" -v volts="$2" 'BEGIN { printf "%.1f\n", watts / volts * 1e6 }'
}
typical=$(current typical 1.8) || exit 1
fast=$(current fast 1.95) || exit 1

echo "logic_current_typical_ua = $typical"
echo "logic_current_fast_ua = $fast"
