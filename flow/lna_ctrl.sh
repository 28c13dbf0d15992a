#!/usr/bin/env bash
# lna_ctrl through the stock OpenROAD flow on sky130hd, then its slack at each corner alone
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=${SIGNOFF_DIR:-$root/build/flow}
threads=2

fail() {
    echo "lna_ctrl flow: $*" >&2
    exit 1
}

# tools
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow under $flow_home"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool is missing"
done

# A rerun starts from nothing, so that no result of an older run can stand in for a missing one.
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"

# The flow's headless image export wants a private runtime folder of its own.
export XDG_RUNTIME_DIR=$work/runtime
mkdir -p "$XDG_RUNTIME_DIR"
chmod 700 "$XDG_RUNTIME_DIR"

orfs_make() {
    # abc hangs under a long TMPDIR, so yosys gets /tmp
    TMPDIR=/tmp make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=$threads "$@"
}

# synthesis to the final report
if ! orfs_make finish > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

results=$orfs/results/sky130hd/lna_ctrl/base
reports=$orfs/reports/sky130hd/lna_ctrl/base
logs=$orfs/logs/sky130hd/lna_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"

# detailed-route violations
# The router's own count is its last line of the kind, and its report lists one block per violation.
drc_logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in $logs/5_2_route.log"
drc_listed=$(grep -c -E '^ *violation type:' "$reports/5_route_drc.rpt" || true)
[ "$drc_logged" -eq "$drc_listed" ] || fail "router log says $drc_logged violations, its report lists $drc_listed"

# each corner alone
for corner in slow fast; do
    log=$work/sta_$corner.log
    if ! orfs_make run RUN_SCRIPT="$root/flow/corner_sta.tcl" RUN_LOG_NAME_STEM=sta_$corner CORNER=$corner \
        > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped, see $log"
    fi
    if grep -q -E '^(Warning|Error|\[WARNING|\[ERROR)' "$log"; then
        grep -E '^(Warning|Error|\[WARNING|\[ERROR)' "$log" >&2
        fail "timing at the $corner corner is not clean, see $log"
    fi
    number='-?[0-9]+(\.[0-9]+)?'
    setup=$(sed -n -E "s/^worst slack max ($number)\$/\1/p" "$log")
    hold=$(sed -n -E "s/^worst slack min ($number)\$/\1/p" "$log")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $log"
    declare "setup_$corner=$setup" "hold_$corner=$hold"
done
antennas=$(sed -n -E 's/^antenna violations ([0-9]+)$/\1/p' "$work/sta_slow.log")
[ -n "$antennas" ] || fail "no antenna count in $work/sta_slow.log"

echo "route_violations = $((drc_logged + antennas))"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
