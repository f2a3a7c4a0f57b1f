#!/bin/bash
# logic bench: benches/logic_tb.sv around the oscillator model in Icarus, each case on the RTL and
# on the synthesised kit-cell netlist. Prints one line a case and netlist, then "failures = N",
# the sum over both. Exits non-zero if Icarus fails to compile or run or a case does not finish.
#
#   bash benches/logic.sh [PARAMS]    PARAMS: the model's parameter file,
#                                     default model/ft_osc_model_tt.params
#   bash benches/logic.sh PARAMS NAME NETLIST
#                                     every case on one gate-level netlist alone (the flow bench
#                                     runs its routed netlist so)
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
params=${1:-model/ft_osc_model_tt.params}
only_name=${2:-}
only_file=${3:-}
if [ -n "$only_name" ] && [ -z "$only_file" ]; then
    echo "logic bench: ERROR: a netlist's name needs its file"
    exit 1
fi
[ -z "$only_file" ] || only_file=$(realpath "$only_file")

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/logic
    rm -rf "$work"
    mkdir -p "$work"
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/logic_bench.XXXXXX")
fi

if [ ! -f "$params" ]; then
    echo "logic bench: ERROR: the model's parameter file $params is missing"
    exit 1
fi
params=$(cd "$(dirname "$params")" && pwd)/$(basename "$params")
echo "logic bench: model parameters $params, logs in $work"

incomplete=0
total=0

# Each run: case, variant, plusargs. The part has fuse code 24, an intact lock link, pins 0 and
# test_short high (the 2^4 divider), unless +fuse, +lock, +pins or +short=0 say otherwise; a blown
# lock link or test_short low gives 2^14.
runs=(
    "reset por +case=reset +variant=por"
    "reset en +case=reset +variant=en"
    "reset pd +case=reset +variant=pd"
    "power_up por_1 +case=power_up +variant=por +seed=1"
    "power_up por_2 +case=power_up +variant=por +seed=2"
    "power_up por_3 +case=power_up +variant=por +seed=3"
    "power_up por_4 +case=power_up +variant=por +seed=4"
    "power_up held_1 +case=power_up +variant=held +seed=1"
    "power_up held_2 +case=power_up +variant=held +seed=2"
    "power_up held_3 +case=power_up +variant=held +seed=3"
    "power_up held_4 +case=power_up +variant=held +seed=4"
    "power_up held_5 +case=power_up +variant=held +seed=7 +fuse=0 +pins=24"
    "power_up held_6 +case=power_up +variant=held +seed=8 +fuse=63"
    "power_up held_7 +case=power_up +variant=held +seed=9 +fuse=1 +pins=32"
    "power_up held_8 +case=power_up +variant=held +seed=10 +fuse=42"
    "power_up held_9 +case=power_up +variant=held +seed=47"
    "power_up held_n14 +case=power_up +variant=held +seed=5 +short=0"
    "power_up held_locked +case=power_up +variant=held +seed=6 +lock=1 +fuse=37 +pins=2"
    "tick short +case=tick +variant=short"
    "tick n14 +case=tick +variant=n14 +lock=1"
    "widths 1 +case=widths +seed=1 +fuse=16 +pins=8"
    "decision_edge 1 +case=decision_edge"
    "off_toggles 1 +case=off_toggles +seed=1"
    "off_toggles 2 +case=off_toggles +seed=2 +fuse=8 +pins=16"
    "fuse pins0 +case=fuse +variant=pins0 +pins=0 +seed=1"
    "fuse pins63 +case=fuse +variant=pins63 +pins=63 +seed=2"
    "short_toggle unlocked +case=short_toggle +variant=unlocked +seed=1"
    "short_toggle locked +case=short_toggle +variant=locked +seed=2 +lock=1 +fuse=20"
    "off_read 1 +case=off_read +seed=1"
)
cases="reset power_up tick widths decision_edge off_toggles fuse short_toggle off_read"

# Tool output shown on stdout is indented and loses " = ", so that signoff reads no figure from it.
quote() {
    sed -e "s|^|  ${1:-}|" -e 's/ = / is /g'
}

# compile NAME ARGS...: the bench on one netlist of the logic into $work/NAME.vvp
compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -o "$work/$name.vvp" -DLOGIC_TB_PARAMS="\"$params\"" "$@" \
        "$root/model/ft_osc_model.sv" "$root/benches/frame_logic_bus.sv" "$root/benches/logic_tb.sv" \
        >"$work/$name.compile" 2>&1; then
        echo "logic bench: ERROR: Icarus could not compile the bench on $name"
        grep -v -i warning "$work/$name.compile" | head -20 | quote
        return 1
    fi
}

# bench NAME: every run on $work/NAME.vvp, one line a case
bench() {
    local name=$1 run case label args log result checks fails
    declare -A case_checks case_fails case_runs
    for c in $cases; do
        case_checks[$c]=0
        case_fails[$c]=0
        case_runs[$c]=0
    done
    for run in "${runs[@]}"; do
        read -r case label args <<<"$run"
        log=$work/$name.$case.$label.log
        # shellcheck disable=SC2086
        vvp -n "$work/$name.vvp" $args >"$log" 2>&1
        result=$(grep '^logic_tb: result ' "$log" | tail -1)
        if [ $? -ne 0 ] || ! grep -q '^logic_tb: done$' "$log" || [ -z "$result" ]; then
            echo "logic bench: ERROR: $name $case $label did not run to its end ($log)"
            grep -E 'FAIL|watchdog|ERROR|error|fatal' "$log" | head -5 | quote
            incomplete=$((incomplete + 1))
            case_fails[$case]=$((case_fails[$case] + 1))
            continue
        fi
        read -r _ _ _ checks fails <<<"$result"
        case_checks[$case]=$((case_checks[$case] + checks))
        case_fails[$case]=$((case_fails[$case] + fails))
        case_runs[$case]=$((case_runs[$case] + 1))
        if [ "$fails" -ne 0 ]; then
            grep '^logic_tb: FAIL' "$log" | head -2 | quote "$name $case $label: "
        fi
    done
    for c in $cases; do
        printf 'logic bench: %-8s %-14s %2d runs %7d checks %4d failures\n' "$name" "$c" \
            "${case_runs[$c]}" "${case_checks[$c]}" "${case_fails[$c]}"
        total=$((total + case_fails[$c]))
    done
}

# RTL, with the bench's delay models of the clock buffer and the delay cell
if [ -n "$only_name" ]; then
    :
elif compile rtl "$root/benches/clkbuf4_model.v" "$root/benches/dlygate4sd3_model.v" "$root/rtl/frame_logic.sv"; then
    bench rtl
else
    incomplete=$((incomplete + 1))
    total=$((total + 1))
fi

# netlist NAME FILE: a gate-level netlist of the logic on the kit's Verilog models. The kit's own
# model of the delay cell has no delay, so its guard is set to keep the bench's. The power-up
# case deposits a random state into every flop through the kit model's internal net buf_Q.
netlist() {
    local name=$1 file=$2 flops
    if [ ! -f "$file" ]; then
        echo "logic bench: ERROR: $file is missing (make logic)"
        return 1
    fi
    if grep -q 'sky130_fd_sc_hd__\(dlx\|dlr\|dlclkp\|sdf\|edf\|sdl\)[a-z0-9_]* ' "$file"; then
        echo "logic bench: ERROR: $file holds latches or scan flops, which the random start does not reach"
        return 1
    fi
    awk '$1 ~ /^sky130_fd_sc_hd__df/ { name = $2; if (name ~ /^\\/) name = name " ";
         printf "$deposit(dut.core.%s.buf_Q, rbits(1));\n", name }' "$file" >"$work/$name/logic_tb_flops.svh"
    flops=$(grep -c . "$work/$name/logic_tb_flops.svh")
    # Yosys writes a bus as one port a bit (\trim[0] and so on), OpenROAD as a bus
    local split=
    if grep -q '^ *input \\trim\[0\] ' "$file"; then
        split=-DSPLIT_PORTS
    elif ! grep -q '^ *input *\[5:0\] *trim *;' "$file"; then
        echo "logic bench: ERROR: $file declares the trim port neither as a bus nor as split bits"
        return 1
    fi
    compile "$name" -DNETLIST -DNETLIST_FLOPS="$flops" $split -I"$work/$name" \
        -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DSKY130_FD_SC_HD__DLYGATE4SD3_1_FUNCTIONAL_V \
        "$root/benches/dlygate4sd3_model.v" "$file" "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"
}

# The netlists: Yosys's from `make logic`, which must be up to date with the RTL; the OpenROAD
# flow's routed netlist is run by the flow bench (scripts/flow.sh), through the second form above.
run_netlist() {
    local name=$1 file=$2
    mkdir -p "$work/$name"
    if netlist "$name" "$file"; then
        bench "$name"
    else
        incomplete=$((incomplete + 1))
        total=$((total + 1))
    fi
}

if [ -n "$only_name" ]; then
    run_netlist "$only_name" "$only_file"
elif ! make -s -q build/logic/frame_logic.v 2>/dev/null; then
    echo "logic bench: ERROR: build/logic/frame_logic.v is missing or older than the RTL (make logic)"
    incomplete=$((incomplete + 1))
    total=$((total + 1))
else
    run_netlist yosys build/logic/frame_logic.v
fi

echo "failures = $total"
if [ "$incomplete" -ne 0 ]; then
    echo "logic bench: $incomplete compile or run steps did not finish"
    exit 1
fi
