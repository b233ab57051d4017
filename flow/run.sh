#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
platform=ihp-sg13g2
design=alpzet_bist
work=${SIGNOFF_DIR:-$root/build}/flow
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

fail() {
    echo "error: $*" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/sta"

# stock flow from synthesis to the routed design with its filler cells; a parallel make above this
# script would hand down its job server, under which the flow stopped with no rule for 2_1_floorplan.sdc
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 route \
        >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped (log in $work/flow.log)"
fi
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
report=$work/reports/$platform/$design/base/5_route_drc.rpt

# detailed-route violations: the report lists each one and is empty when there are none,
# so its count must agree with the router's last tally
[ -f "$report" ] || fail "no detailed-route report $report"
violations=$(grep -c '^violation type:' "$report" || true)
tally=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$tally" ] || fail "no violation count in $logs/5_2_route.log"
[ "$violations" = "$tally" ] || fail "$report lists $violations violations, the router counted $tally"

# sign-off timing, one corner a session; the kit has one extraction deck, so capacitance is
# raised 12 % at the slow corner and lowered 12 % at the fast one
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A cap_scale=([slow]=1.12 [fast]=0.88)
for corner in slow fast; do
    if ! BIST_CORNER=$corner BIST_OUT="$work/sta" \
            BIST_LIBERTY="$FLOW_HOME/platforms/$platform/lib/${liberty[$corner]}" \
            BIST_ODB="$results/5_route.odb" BIST_SDC="$root/flow/alpzet_bist.sdc" \
            BIST_RCX_RULES="$FLOW_HOME/platforms/$platform/rcx_patterns.rules" \
            BIST_CAP_SCALE=${cap_scale[$corner]} \
            openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" >"$work/sta/$corner.log" 2>&1; then
        tail -n 20 "$work/sta/$corner.log" >&2
        fail "timing at the $corner corner stopped (log in $work/sta/$corner.log)"
    fi
done

figure() {
    local value
    value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$work/sta/$2.log")
    [ "$(wc -l <<<"$value")" = 1 ] && [ -n "$value" ] || fail "no single $1 in $work/sta/$2.log"
    echo "$value"
}

for name in derate_pct clock_period_ns cells cell_area_um2 die_width_um die_height_um; do
    [ "$(figure $name slow)" = "$(figure $name fast)" ] || fail "$name differs between the corners"
done

echo "route_violations = $violations"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = $(figure setup_slack_${corner}_ns $corner)"
    echo "hold_slack_${corner}_ns = $(figure hold_slack_${corner}_ns $corner)"
done
for name in derate_pct clock_period_ns cells cell_area_um2 die_width_um die_height_um; do
    echo "$name = $(figure $name slow)"
done
