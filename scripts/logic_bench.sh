#!/usr/bin/env bash
# Logic bench: adc_logic against its reference model (Verilator) and the reset test (Icarus).
# Prints failures, checked_cycles and unknown_outputs; exits non-zero when a build or run fails.
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
# LOGIC_RTL and LOGIC_OUT run the same checks on a copy of the RTL, such as a deliberately broken one.
rtl=${LOGIC_RTL:-rtl/adc_logic.sv}
out=${LOGIC_OUT:-build/logic}
mkdir -p "$out"

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# reference model
if ! verilator --cc --exe --build -j 2 -Wall --top-module adc_logic \
        -Mdir "$out/ref_obj" -o adc_logic_ref \
        "$rtl" tests/logic/adc_logic_ref.cpp > "$out/ref_build.log" 2>&1; then
    tail -20 "$out/ref_build.log" >&2
    fail "the reference bench did not build"
fi
"$out/ref_obj/adc_logic_ref" > "$out/ref_run.log" 2>&1 || { cat "$out/ref_run.log" >&2; fail "the reference bench did not finish"; }
read -r cycles ref_failures < <(sed -n 's/^reference: cycles \([0-9]*\) failures \([0-9]*\).*/\1 \2/p' "$out/ref_run.log")
[[ -n ${cycles:-} && -n ${ref_failures:-} ]] || fail "no summary in $out/ref_run.log"

# reset test
if ! iverilog -g2012 -Wall -o "$out/reset_tb.vvp" tests/logic/adc_logic_reset_tb.sv "$rtl" > "$out/reset_build.log" 2>&1; then
    cat "$out/reset_build.log" >&2
    fail "the reset test did not build"
fi
vvp -n "$out/reset_tb.vvp" > "$out/reset_run.log" 2>&1 || { cat "$out/reset_run.log" >&2; fail "the reset test did not finish"; }
read -r unknown reset_failures < <(sed -n 's/^reset test: checks [0-9]* unknown \([0-9]*\) failures \([0-9]*\)$/\1 \2/p' "$out/reset_run.log")
[[ -n ${unknown:-} && -n ${reset_failures:-} ]] || fail "no summary in $out/reset_run.log"

grep -h '^mismatch\|^reset test: [a-z ,-]*:' "$out/ref_run.log" "$out/reset_run.log" >&2
echo "failures = $((ref_failures + reset_failures))"
echo "checked_cycles = $cycles"
echo "unknown_outputs = $unknown"
