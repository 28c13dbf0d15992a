#!/usr/bin/env bash
# Random testbench and reset test of lna_ctrl, on the RTL and on gates synthesised from this tree
set -u -o pipefail

out=${SIGNOFF_DIR:-build/ctrl_tb}
pdk_root=${PDK_ROOT:-/opt/pdk}
cell_models="$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v
$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"
model="model/lna_model.sv model/lna_analog_model.sv"
shown=10

die() {
    echo "ctrl_tb: $*"
    exit 1
}

# tools and sources
for tool in iverilog vvp yosys; do
    command -v "$tool" >/dev/null || die "$tool not found"
done
for file in rtl/lna_ctrl.sv rtl/lna_ctrl.tcl tb/ctrl_tb.sv tb/ctrl_reset_tb.sv $model $cell_models; do
    [ -f "$file" ] || die "$file not found"
done
runs="bench_rtl bench_gates reset_rtl reset_gates"
mkdir -p "$out/gates" || die "cannot make $out/gates"
for name in $runs; do
    rm -f "$out/$name.vvp" "$out/$name.compile.log" "$out/$name.log" "$out/$name.cpu"
done
rm -f "$out/gates/lna_ctrl_gates.v"

# Gates come from the RTL of the tree we run in, never from build/ctrl. abc hangs under a long TMPDIR.
CTRL_OUT="$out/gates" TMPDIR=/tmp yosys -q -l "$out/gates/yosys.log" -c rtl/lna_ctrl.tcl \
    >"$out/gates/yosys.out" 2>&1 || die "synthesis failed, see $out/gates/yosys.log"
gates="$out/gates/lna_ctrl_gates.v"
[ -s "$gates" ] || die "synthesis wrote no $gates"

# compile
unit_delay=(-DFUNCTIONAL "-DUNIT_DELAY=#1")
compile() {
    local name=$1
    shift
    iverilog -g2012 -o "$out/$name.vvp" "$@" >"$out/$name.compile.log" 2>&1 \
        || { cat "$out/$name.compile.log"; die "$name does not compile"; }
}
# shellcheck disable=SC2086
{
    compile bench_rtl -s ctrl_tb tb/ctrl_tb.sv $model rtl/lna_ctrl.sv
    compile bench_gates "${unit_delay[@]}" -s ctrl_tb tb/ctrl_tb.sv $model "$gates" $cell_models
    compile reset_rtl -s ctrl_reset_tb tb/ctrl_reset_tb.sv rtl/lna_ctrl.sv
    compile reset_gates "${unit_delay[@]}" -s ctrl_reset_tb tb/ctrl_reset_tb.sv "$gates" $cell_models
}

# run, one after the other
TIMEFORMAT=%U
run() {
    local name=$1
    { time vvp -n "$out/$name.vvp" >"$out/$name.log" 2>&1; } 2>"$out/$name.cpu" \
        || { tail -n 20 "$out/$name.log"; die "$name stopped with an error"; }
}

# Reads "NAME = N" exactly once from a log.
count() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log")
    [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || die "no single '$name = N' line in $log"
    echo "${lines##* = }"
}

failures=0
x_after_reset=0
for name in $runs; do
    run "$name"
    found=$(count failures "$out/$name.log") || { echo "$found"; exit 1; }
    failures=$((failures + found))
    summary="$found failures"
    if [ "${name%%_*}" = reset ]; then
        found=$(count x_after_reset "$out/$name.log") || { echo "$found"; exit 1; }
        x_after_reset=$((x_after_reset + found))
        summary="$summary, $found unknown outputs"
    fi
    echo "$name: $summary, $(cat "$out/$name.cpu") s of CPU"
    grep -vE '^(FAIL|failures = |x_after_reset = )' "$out/$name.log" | sed "s/^/  /"
    grep -E '^FAIL' "$out/$name.log" | head -n "$shown" | sed "s/^/  /"
done

echo "failures = $failures"
echo "x_after_reset = $x_after_reset"
