#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Stock ORFS flow and STA of fustrim_ctrl
# ----------------------------------------------------------------------------
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR/orfs"
else
    work="$root/build/flow"
fi

platform=$FLOW_HOME/platforms/ihp-sg13g2
results="$work/results/ihp-sg13g2/fustrim_ctrl/base"
reports="$work/reports/ihp-sg13g2/fustrim_ctrl/base"
logs="$work/logs/ihp-sg13g2/fustrim_ctrl/base"

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ============================================================================
# Stock flow, synthesis to the final report
# ============================================================================

# a stale result would let make skip a step, so every run starts empty
rm -rf "$work"
mkdir -p "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the ORFS flow stopped, see $work/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "missing $results/$file"
done

# ============================================================================
# Routing violations
# ============================================================================

# the last count that the detailed router logged must agree with its report
route_log="$logs/5_2_route.log"
drc_report="$reports/5_route_drc.rpt"
[ -f "$route_log" ]  || fail "missing $route_log"
[ -f "$drc_report" ] || fail "missing $drc_report"

logged=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$route_log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $route_log"
listed=$(grep -c 'violation type' "$drc_report" || true)
[ "$logged" -eq "$listed" ] || fail "$route_log counts $logged violations, $drc_report lists $listed"

# ============================================================================
# STA, one Liberty corner a session
# ============================================================================

declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log="$work/sta_$corner.log"
    if ! FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
            FLOW_SDC=$flow_dir/constraint.sdc FLOW_CORNER=$corner \
            openroad -no_init -no_splash -threads 1 -exit "$flow_dir/sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "STA at the $corner corner stopped, see $log"
    fi
    setup[$corner]=$(sed -nE "s/^corner $corner setup_slack_ns (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    hold[$corner]=$(sed -nE "s/^corner $corner hold_slack_ns (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    [ -n "${setup[$corner]}" ] || fail "no setup slack in $log"
    [ -n "${hold[$corner]}" ]  || fail "no hold slack in $log"
    echo "slack at $corner: setup ${setup[$corner]} ns, hold ${hold[$corner]} ns"
done

# ============================================================================
# Figures
# ============================================================================

worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "route_violations = $logged"
echo "setup_slack_ns = $(worst "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worst "${hold[slow]}" "${hold[fast]}")"
