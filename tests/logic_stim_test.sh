#!/bin/sh
# Frame stimulus against frame_logic in Icarus: RTL, then the synthesised netlist on kit models
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=$(mktemp -d "${TMPDIR:-/tmp}/logic_stim.XXXXXX")
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

run_case() {
    name=$1
    shift
    if iverilog -g2012 -o "$work/$name.vvp" "$root/tests/logic_stim_top.sv" "$root/benches/frame_stim.sv" \
        "$root/benches/frame_logic_bus.sv" \
        "$@" >"$work/$name.compile" 2>&1 &&
        vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 &&
        grep -q '^[1-9][0-9]* passed, 0 failed$' "$work/$name.log"; then
        passed=$((passed + 1))
        echo "PASS $name"
    else
        failed=$((failed + 1))
        echo "FAIL $name"
        grep -v -i warning "$work/$name.compile" | head -20
        grep -E '^(FAIL|frame_stim|logic_stim_top)' "$work/$name.log" 2>/dev/null | head -20
    fi
    grep -E '^frame_stim: sequence|open rose' "$work/$name.log" 2>/dev/null | sort | uniq -c
}

# RTL
run_case rtl "$root/benches/dlygate4sd3_model.v" "$root/benches/clkbuf4_model.v" "$root/rtl/frame_logic.sv"

# The kit's own model of the delay cell has no delay, so its guard is set to keep the test model.
netlist=$root/build/logic/frame_logic.v
if [ -f "$netlist" ]; then
    # Yosys writes each bus as one port a bit
    split=
    grep -q '^ *input \\trim\[0\] ' "$netlist" && split=-DSPLIT_PORTS
    run_case netlist $split -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DSKY130_FD_SC_HD__DLYGATE4SD3_1_FUNCTIONAL_V "$root/benches/dlygate4sd3_model.v" \
        "$netlist" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"
else
    failed=$((failed + 1))
    echo "FAIL netlist: $netlist missing (build it with the logic synthesis first)"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
