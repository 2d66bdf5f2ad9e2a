#!/usr/bin/env bash
# usage: flow/run.sh [WORK_DIR], default $SIGNOFF_DIR/flow under signoff, else build/flow
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build}/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
threads=2
results=$work/results/ihp-sg13g2/sram_ctrl/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# STOCK FLOW
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work"/timing_*.log
start=$(date +%s)
# The stock flow runs apart from the job server of a calling make: under make -j its targets ran out of order
# ("No rule to make target 2_1_floorplan.sdc").
if ! timeout 30m env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES=$threads finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run.sh: the flow failed or timed out, see $work/flow.log" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s on $threads threads, in $work"

# SIGN-OFF TIMING
for corner in slow fast; do
    case $corner in
        slow) liberty=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! RESULTS=$results LIBERTY=$liberty SDC=$root/flow/sram_ctrl.sdc SAE_CORNER=$corner SELECT_CORNER=$corner \
            timeout 5m openroad -no_init -no_splash -exit -threads $threads "$root/flow/timing.tcl" \
            >"$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "run.sh: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    fi
done

# FIGURES
python3 "$root/benches/flow.py" "$work"
