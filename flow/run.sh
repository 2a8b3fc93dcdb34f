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
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES="${NUM_CORES:-1}")

steps() {
  TUTLA_FLOW_STEPS="$2" "${orfs[@]}" run RUN_SCRIPT="$root/flow/steps.tcl" RUN_LOG_NAME_STEM="$1"
}

# stock steps to the routed design, several to a session
# Global placement comes out different when the floorplan ran in the same session, and detailed routing when global
# routing did, so a new session begins after the floorplan and another at detailed routing. The routed design is
# then the stock flow's, bit for bit.
"${orfs[@]}" do-yosys-canonicalize do-yosys
steps 2_1_floorplan "synth_odb floorplan"
steps 5_1_grt "macro_place tapcell pdn global_place_skip_io io_placement global_place resize detail_place cts
  global_route"
"${orfs[@]}" do-5_2_route
"${orfs[@]}" run RUN_SCRIPT="$root/flow/extract.tcl" RUN_LOG_NAME_STEM=5_3_extract

# timing of each corner with only its own Liberty loaded
reports="$run/reports/asap7/tutla_logic/base"
for corner in slow fast; do
  TUTLA_FLOW_CORNER=$corner "${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM="7_timing_$corner"
  test -s "$reports/7_timing_$corner.rpt"
done
