#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh   Stock OpenROAD flow on trim_ctrl
# ==============================================================================

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=$root/build/flow

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OMP_NUM_THREADS=2

# A calling make's flags and job server must not reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_ctrl/base
reports=$work/reports/ihp-sg13g2/trim_ctrl/base

fail() {
    echo "run_flow: $*" >&2
    exit 1
}

# Every run starts from an empty folder, so no figure comes from an old report
rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

orfs=(make -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2)

"${orfs[@]}" > "$work/flow.log" 2>&1 \
    || fail "the flow stopped, see $work/flow.log"

# KLayout DRC: the kit's minimal deck (sg13g2_minimal.lydrc) through stock make drc
"${orfs[@]}" drc > "$work/drc.log" 2>&1 \
    || fail "make drc stopped, see $work/drc.log"

# ------------------------------------------------------------------------------
# Routed timing, one corner a session
# ------------------------------------------------------------------------------

for corner in slow fast; do
    case $corner in
        slow) lib=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TRIM_RESULTS=$results TRIM_CORNER=$corner TRIM_LIB=$lib \
    TRIM_SDC_FILE=$flow_dir/constraint.sdc TRIM_REPORT=$reports/final_$corner.rpt \
        openroad -no_init -threads 2 -exit "$flow_dir/final_checks.tcl" \
        > "$work/final_$corner.log" 2>&1 \
        || fail "timing at the $corner corner stopped, see $work/final_$corner.log"
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# figure FILE KEY: the number after KEY on its own line in FILE
figure() {
    [[ -s $1 ]] || fail "report $1 is missing"
    local value
    value=$(awk -v key="$2" '$1 == key { print $2 }' "$1" | tail -n 1)
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $1"
    echo "$value"
}

setup=$(figure "$reports/final_slow.rpt" worst_slack_max_ns)
hold=$(figure "$reports/final_fast.rpt" worst_slack_min_ns)
antennas=$(figure "$reports/final_slow.rpt" antenna_violations)

# The router writes one entry per violation, and an empty file when clean
[[ -f $reports/5_route_drc.rpt ]] || fail "router DRC report $reports/5_route_drc.rpt is missing"
routing=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)

[[ -f $reports/6_drc.lyrdb ]] || fail "KLayout DRC database $reports/6_drc.lyrdb is missing"
klayout=$(head -n 1 "$reports/6_drc_count.rpt" 2>/dev/null || true)
[[ $klayout =~ ^[0-9]+$ ]] || fail "no KLayout DRC count in $reports/6_drc_count.rpt"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((routing + antennas + klayout))"
