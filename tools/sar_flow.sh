#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
config=$root/flow/config.mk
design=modulator_logic
results=$work/results/ihp-sg13g2/$design/base
reports=$work/reports/ihp-sg13g2/$design/base
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1)

mkdir -p "$work"

# stock flow, then the kit's klayout rules on the final gds
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "sar_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# timing with one corner's liberty at a time
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$("${flow[@]}" -s "print-$variable" | sed -n "s/^$variable: //p")
    if [ -z "$liberty" ]; then
        echo "sar_flow: no $variable in the flow" >&2
        exit 1
    fi
    if ! LIBERTY="$liberty" RESULTS="$results" SDC="$root/flow/constraint.sdc" REPORT="$work/sta_$corner" \
        openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
        cat "$work/sta_$corner.log" >&2
        exit 1
    fi
done

python3 "$root/tools/flow_figures.py" \
    --route-drc "$reports/5_route_drc.rpt" --drc "$reports/6_drc.lyrdb" \
    --slow-report "$work/sta_slow.rpt" --slow-sdc "$work/sta_slow.sdc" \
    --fast-report "$work/sta_fast.rpt" --fast-sdc "$work/sta_fast.sdc"
