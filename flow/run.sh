#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=$(realpath -m "${1:-$root/build/runs/flow}")

# every run starts empty, since the stock flow skips steps whose results look current
mkdir -p "$run"
cd "$run"
rm -rf results logs reports objects

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export OPENROAD_EXE=${OPENROAD_EXE:-$(command -v openroad)}
export YOSYS_EXE=${YOSYS_EXE:-$(command -v yosys)}
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="${NUM_CORES:-3}")

# stock flow, synthesis to the routed and extracted design
"${orfs[@]}" finish

# timing of each corner with only its own Liberty loaded
reports="$run/reports/asap7/tutla_logic/base"
for corner in slow fast; do
  TUTLA_FLOW_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="7_timing_$corner"
  test -s "$reports/7_timing_$corner.rpt"
done
