#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
cores=${NUM_CORES:-2}
results=$work/results/sky130hd/pump_ctrl/base

[ -f build/pump_ctrl.v ] || { echo "build/pump_ctrl.v is missing: run make ctrl" >&2; exit 1; }

# a fresh run folder every time, so that no report of an older run is read
rm -rf "$work"
mkdir -p "$work"

TIMEFORMAT="stock flow: %R s wall, %U s user, %S s system"
time {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log" >&2
    echo "the stock flow failed, log in $work/flow.log" >&2
    exit 1
  }
}

# the routed netlist, with the flow's buffers and clock tree, must count in the controller's testbench
# exactly what the synthesised netlist counts
for view in synthesised routed; do
  if [ $view = routed ]; then netlist=$results/6_final.v; else netlist=build/pump_ctrl.v; fi
  python3 measure/logic_bench.py --views netlist --netlist "$netlist" --out "$work/${view}_bench" \
    > "$work/${view}_bench.log" || { cat "$work/${view}_bench.log" >&2; exit 1; }
done
if ! diff <(grep -E '^netlist: (check|unknown)' "$work/synthesised_bench.log") \
          <(grep -E '^netlist: (check|unknown)' "$work/routed_bench.log") >&2; then
  echo "the routed netlist and the synthesised netlist differ in the testbench" >&2
  exit 1
fi
echo "routed netlist in the testbench: $(sed -n 's/^failures = //p' "$work/routed_bench.log") failures, as the synthesised one"

python3 measure/flow_figures.py "$work" --constraints flow/pump_ctrl.sdc
