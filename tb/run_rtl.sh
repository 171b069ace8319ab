#!/bin/sh
# Control logic unit tests, reset test and synthesis check
set -u

cd "$(dirname "$0")/.."
build=build/rtl
mkdir -p "$build"
failed=0

# Compile and run one testbench
run_bench() {
    name=$1
    shift
    echo "rtl: $name"
    if ! iverilog -g2012 -o "$build/$name.vvp" "$@" > "$build/$name.compile.log" 2>&1; then
        cat "$build/$name.compile.log"
        echo "rtl: $name does not compile"
        failed=$((failed + 1))
        return
    fi
    if ! vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1; then
        grep -E "FAIL|unknown|error|fatal" "$build/$name.log" | head -20
        echo "rtl: $name failed"
        failed=$((failed + 1))
        return
    fi
    grep -E "passed, |^failures = |^reset_x = " "$build/$name.log" | tail -n 1
}

for tool in iverilog vvp yosys; do
    if ! command -v "$tool" > /dev/null; then
        echo "rtl: $tool is not installed"
        exit 1
    fi
done

run_bench mash11_tb tb/mash11_tb.sv rtl/mash11.sv
run_bench band_search_unit_tb tb/band_search_unit_tb.sv rtl/band_search.sv
run_bench band_decision_unit_tb tb/band_decision_unit_tb.sv rtl/band_decision.sv
run_bench kvco_cal_unit_tb tb/kvco_cal_unit_tb.sv rtl/kvco_cal.sv rtl/trim_calc.sv
run_bench trim_calc_unit_tb tb/trim_calc_unit_tb.sv rtl/trim_calc.sv
run_bench regs_unit_tb tb/regs_unit_tb.sv rtl/regs.sv
run_bench rtl_sequence_tb tb/rtl_sequence_tb.sv rtl/*.sv
run_bench reset_tb tb/reset_tb.sv rtl/*.sv
grep -q "^reset_x = 0$" "$build/reset_tb.log" || { echo "rtl: reset test printed no clean reset_x"; failed=$((failed + 1)); }

# Synthesize, then refuse latches, logic loops and a missing statistics section.
# Slang turns an incomplete always_comb into a loop through a mux rather than a latch cell, so check -assert catches it.
echo "rtl: synthesis"
if ! yosys -p "read_slang rtl/*.sv --top pll_ctrl; synth -top pll_ctrl; check -assert; select -assert-none t:\$*latch* t:\$_DLATCH*; stat" \
        > "$build/synth.log" 2>&1; then
    grep -iE "error|assert" "$build/synth.log" | head -10
    echo "rtl: synthesis failed"
    failed=$((failed + 1))
else
    cells=$(sed -n '/Printing statistics/,$p' "$build/synth.log" | awk '$2 == "cells" { print $1; exit }')
    if [ -z "$cells" ]; then
        echo "rtl: synthesis printed no cell count"
        failed=$((failed + 1))
    else
        echo "rtl: pll_ctrl synthesizes to $cells generic cells, no latches or loops"
    fi
fi

echo "rtl: $failed failed"
[ "$failed" -eq 0 ]
