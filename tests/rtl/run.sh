#!/bin/sh
# Icarus testbenches for the logic, run from anywhere. A testbench that runs past 10 minutes fails.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"

passed=0
failed=0

run() {
    name=$1
    shift
    if iverilog -g2012 -Wall -Wno-timescale -o "$out/$name" "$root/tests/rtl/$name.sv" "$@" \
            >"$out/$name.log" 2>&1 \
        && timeout 600 vvp -n "$out/$name" >>"$out/$name.log" 2>&1 \
        && grep -q "^PASS $name" "$out/$name.log"; then
        echo "PASS $name"
        passed=$((passed + 1))
    else
        echo "FAIL $name (log in $out/$name.log)"
        grep "^FAIL\|error" "$out/$name.log" | head -20
        failed=$((failed + 1))
    fi
}

run tb_loop_filter "$root/rtl/loop_filter.sv" "$root/rtl/carry_select.sv" "$root/rtl/tdc_groups.sv"
run tb_mash11 "$root/rtl/mash11.sv" "$root/rtl/carry_select.sv"
run tb_tdc_cal "$root/rtl/tdc_cal.sv" "$root/rtl/tdc_groups.sv" "$root/rtl/clock_gate.sv"
run tb_band_search "$root/rtl/band_search.sv" "$root/rtl/edge_counter.sv" "$root/rtl/clock_gate.sv"
run tb_lock_detect "$root/rtl/lock_detect.sv" "$root/rtl/popcount.sv"
run tb_lor_detect "$root/rtl/lor_detect.sv" "$root/rtl/edge_counter.sv" "$root/rtl/reset_sync.sv"
run tb_caddis_logic "$root"/rtl/*.sv
run tb_loop_closed "$root"/rtl/*.sv

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
