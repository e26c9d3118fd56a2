#!/bin/sh
# OpenROAD flow of selftest_seq from the RTL, then its figures
set -eu
cd "$(dirname "$0")/.."
: "${FLOW_HOME:=/opt/orfs/flow}"
work=$PWD/build/flow
cores=$(nproc)
if [ -n "${FLOW_CORES:-}" ] && [ "$FLOW_CORES" -lt "$cores" ]; then cores=$FLOW_CORES; fi
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$work NUM_CORES=$cores"

# Flow
rm -rf "$work"
mkdir -p "$work"
$orfs > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: the OpenROAD flow failed" >&2; exit 1; }

# Power at typical
results=$($orfs -s print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
reports=$($orfs -s print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
logs=$($orfs -s print-LOG_DIR | sed -n 's/^LOG_DIR: //p')
platform=$($orfs -s print-PLATFORM_DIR | sed -n 's/^PLATFORM_DIR: //p')
RESULTS_DIR=$results PLATFORM_DIR=$platform openroad -no_init -exit flow/power.tcl \
    > "$reports/power_typ.rpt" 2>&1 || { cat "$reports/power_typ.rpt"; exit 1; }

# Figures
python3 tools/flow_figures.py --corners "$reports/6_finish_corners.rpt" \
    --finish "$logs/6_report.json" --route "$logs/5_2_route.json" \
    --drc "$reports/5_route_drc.rpt" --power "$reports/power_typ.rpt"
