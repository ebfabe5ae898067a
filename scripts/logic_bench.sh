#!/usr/bin/env bash
# Offset search logic bench

set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Clear earlier logs, so a simulator that cannot run leaves no stale figure
rm -f "$work"/lint.log "$work"/icarus*.log "$work"/verilator*.log "$work"/reset*.log
cd "$root"

rtl=rtl/offset_search.sv
bench=tests/logic/tb_offset_search.sv
reset_bench=tests/logic/tb_offset_search_reset.sv
status=0
total=0

# Read the last "name = N" line of a log, or nothing
figure() {
    grep -E "^$1 = [0-9]+$" "$2" | tail -n 1 | awk '{print $3}'
}

# Lint the RTL
echo "lint: verilator --lint-only -Wall"
if verilator --lint-only -Wall $rtl rtl/offset_search_cosim.sv > "$work/lint.log" 2>&1; then
    echo "  clean"
else
    cat "$work/lint.log"
    echo "  lint failed, counted as one failure"
    total=$((total + 1))
fi

# Add one simulator's failures to the total, or mark the bench as not run
count_failures() {
    local name=$1 log=$2 build_log=$3 failures
    failures=$(figure failures "$log")
    if [ -z "$failures" ]; then
        cat "$build_log" "$log" 2>/dev/null | tail -n 20
        echo "  $name did not run"
        status=1
        return 1
    fi
    grep -E "^FAIL" "$log" | head -n 20
    echo "  $name failures = $failures"
    total=$((total + failures))
}

# Run the testbench under Icarus
echo "icarus: building and running tb_offset_search"
ran=0
if iverilog -g2012 -o "$work/tb_icarus.vvp" $rtl $bench > "$work/icarus_build.log" 2>&1; then
    vvp -n "$work/tb_icarus.vvp" > "$work/icarus.log" 2>&1
fi
count_failures icarus "$work/icarus.log" "$work/icarus_build.log" && ran=$((ran + 1))

# Run the testbench under Verilator
echo "verilator: building and running tb_offset_search"
rm -rf "$work/verilator"
if verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module tb_offset_search \
        -Mdir "$work/verilator" -o tb $rtl $bench > "$work/verilator_build.log" 2>&1; then
    "$work/verilator/tb" > "$work/verilator.log" 2>&1
fi
count_failures verilator "$work/verilator.log" "$work/verilator_build.log" && ran=$((ran + 1))

# Run the reset test under Icarus
echo "icarus: reset test"
unknowns=""
if iverilog -g2012 -o "$work/reset.vvp" $rtl $reset_bench > "$work/reset_build.log" 2>&1; then
    vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1
    unknowns=$(figure reset_unknowns "$work/reset.log")
fi
if [ -z "$unknowns" ]; then
    cat "$work/reset_build.log" "$work/reset.log" 2>/dev/null | tail -n 20
    echo "  reset test did not run"
    status=1
else
    grep -E "^unknown" "$work/reset.log" | head -n 20
fi

# Report only the figures whose checks ran
if [ "$ran" -eq 2 ]; then
    echo "failures = $total"
fi
if [ -n "$unknowns" ]; then
    echo "reset_unknowns = $unknowns"
fi
exit $status
