#!/bin/sh
# DWA logic through the stock OpenROAD flow on sky130hd, then its slow and fast timing and violations
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/dwa_flow}/flow
results=$work/results/sky130hd/modulator_logic/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
rm -rf "$work"
mkdir -p "$work"
# one core, as every bench of a sign-off gets
export TMPDIR=/tmp PROJECT_ROOT="$root" NUM_CORES=1

# synthesis, floorplan, place, CTS, route, finish
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > "$work/flow.log" 2>&1; then
  echo "dwa_flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing at both corners with the derate, antenna and open nets
if ! DWA_RESULTS="$results" openroad -exit -no_init -threads 1 "$root/flow/dwa_timing.tcl" \
    > "$work/timing.log" 2>&1; then
  echo "dwa_flow: timing failed, see $work/timing.log" >&2
  exit 1
fi

# gate netlist for the transistor view, beside the committed one
python3 "$root/tools/logic_netlist.py" "$results/6_final.v" -o "$work/modulator_logic.spice" \
  --source "the routed netlist of flow/dwa_flow.sh (6_final.v, no fill, tap or decap cells)" \
  > "$work/netlist.log"

python3 "$root/flow/flow_figures.py" "$work/timing.log" \
  "$work/logs/sky130hd/modulator_logic/base/5_2_route.json"
