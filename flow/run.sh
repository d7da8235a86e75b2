#!/usr/bin/env bash
# ticab_cal through the OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
out=build/flow
cores=${FLOW_CORES:-2}

# Yosys's abc can hang with a long TMPDIR
export TMPDIR=/tmp

# Copy the design, so that the flow writes only under build/flow
echo "flow: copying the design into $out/design"
rm -rf "$out"
mkdir -p "$out/design"
cp flow/config.mk flow/constraint.sdc rtl/ticab_cal.sv "$out/design/"
work=$(cd "$out" && pwd)

# Route, then run the platform's KLayout DRC on the final GDS
echo "flow: running on $cores cores, log in $out/flow.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$work/design/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" finish drc >"$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log"
  echo "flow: failed"
  exit 1
fi

# Current from dvdd in power-down, at ff, 100 C and 1.95 V
reports=$work/reports/sky130hd/ticab_cal/base
echo "flow: power-down report, log in $out/power.log"
if ! RESULTS="$work/results/sky130hd/ticab_cal/base" REPORT="$reports/power_down.rpt" \
     POWER_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib" \
     openroad -exit -no_init flow/power.tcl >"$out/power.log" 2>&1; then
  tail -n 20 "$out/power.log"
  echo "flow: power-down report failed"
  exit 1
fi
echo "flow: done, reports in $out/reports/sky130hd/ticab_cal/base"
