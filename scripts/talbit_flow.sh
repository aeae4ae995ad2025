#!/usr/bin/env bash
# Decoder through the kit's stock OpenROAD flow, then its route violations and slacks at the slow and fast corner
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/talbit_decoder/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

command -v openroad >/dev/null || { echo "error: openroad is not installed" >&2; exit 1; }
[ -f "$FLOW_HOME/Makefile" ] || { echo "error: no flow under FLOW_HOME ($FLOW_HOME)" >&2; exit 1; }

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp
rm -rf "$work" && mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "error: the flow stopped (build/flow/flow.log)" >&2
    exit 1
fi

# route violations, from the detailed router's last report
report=$work/reports/ihp-sg13g2/talbit_decoder/base/5_route_drc.rpt
[ -f "$report" ] || { echo "error: no detailed-route report" >&2; exit 1; }
echo "route_violations = $(grep -c 'violation type' "$report" || true)"

# slacks, one corner loaded at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    RESULTS=$results LIBERTY=$liberty openroad -exit -no_init "$root/flow/report_timing.tcl" \
        > timing_$corner.log 2>&1 || { tail -20 timing_$corner.log >&2; exit 1; }
    figures=$(grep -E '^(setup|hold)_slack_ns = -?[0-9.]+$' timing_$corner.log || true)
    if [ "$(echo "$figures" | grep -c .)" -ne 2 ]; then
        echo "error: no slack at the $corner corner (build/flow/timing_$corner.log)" >&2
        exit 1
    fi
    echo "note: $corner corner, $(basename "$liberty")"
    echo "$figures"
done
