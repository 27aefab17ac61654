#!/bin/sh
# Wake sequencer unit test

set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${TMPDIR:-/tmp}/wake_seq_tb.$$
mkdir -p "$work"
trap 'rm -rf "$work"' EXIT INT TERM

pass=0
fail=0

# Check the tools
if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    echo "FAIL tools: iverilog/vvp not found"
    echo "0 passed, 1 failed"
    exit 1
fi

kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# Build and run the testbench, counting its PASS and FAIL lines
run_tb() {
    label=$1
    shift
    if ! iverilog -g2012 -s tb_wake_seq -o "$work/$label.vvp" "$@" \
            >"$work/$label.build.log" 2>&1; then
        cat "$work/$label.build.log"
        echo "FAIL $label: iverilog error"
        fail=$((fail + 1))
        return
    fi
    vvp -n "$work/$label.vvp" >"$work/$label.log" 2>&1
    rc=$?
    grep -E '^(PASS|FAIL) ' "$work/$label.log" | sed "s/^\([A-Z]*\) /\1 $label:/"
    p=$(grep -c '^PASS ' "$work/$label.log")
    f=$(grep -c '^FAIL ' "$work/$label.log")
    pass=$((pass + p))
    fail=$((fail + f))
    if [ "$rc" -ne 0 ]; then
        echo "FAIL $label: vvp exit status $rc"
        fail=$((fail + 1))
    fi
    if ! grep -q '^TB_DONE' "$work/$label.log"; then
        tail -n 20 "$work/$label.log"
        echo "FAIL $label: testbench did not reach its end"
        fail=$((fail + 1))
    fi
    if [ "$p" -eq 0 ]; then
        echo "FAIL $label: no checks ran"
        fail=$((fail + 1))
    fi
}

# Run on the RTL
run_tb rtl -Wall "$root/logic/wake_seq.sv" "$here/tb_wake_seq.sv"

# Run on the synthesised cells, with 0.1 ns flop delays in the kit models
if make -s -f "$root/logic/Makefile" logic-cells >"$work/synth.log" 2>&1 \
        && [ -r "$kit/sky130_fd_sc_hd.v" ]; then
    run_tb gates -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DDUT=wake_seq_cells \
        "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
        "$root/build/logic/wake_seq_cells.v" "$here/tb_wake_seq.sv"
else
    tail -n 20 "$work/synth.log"
    echo "FAIL gates: no synthesised netlist or no kit cell models (PDK_ROOT)"
    fail=$((fail + 1))
fi

echo "$pass passed, $fail failed"
[ "$fail" -eq 0 ]
