#!/usr/bin/env bash
# OpenROAD flow of the LEMCAS logic
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
top=${FLOW_TOP:-lemcas_logic}
work=$root/build/flow
cores=2

# Check the tools and the design before starting
if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi
if [[ ! -f "$root/rtl/$top.sv" ]]; then
  echo "flow: rtl/$top.sv is missing" >&2
  exit 1
fi
for tool in openroad yosys make; do
  command -v "$tool" > /dev/null || { echo "flow: $tool is not on the path" >&2; exit 1; }
done

# Start from an empty work area, so that no result of an earlier run is read
for area in logs objects reports results; do
  rm -rf "$work/$area/ihp-sg13g2/$top"
done
mkdir -p "$work"

orfs=(make -C "$FLOW_HOME" --no-print-directory
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" LEMCAS_ROOT="$root"
  DESIGN_NAME="$top" NUM_CORES=$cores)
results=$work/results/ihp-sg13g2/$top/base
reports=$work/reports/ihp-sg13g2/$top/base
logs=$work/logs/ihp-sg13g2/$top/base

# Run the stock flow from synthesis to the final layout
echo "flow: $top from RTL to GDS on $cores cores, log in ${work#$root/}/$top.log"
if ! "${orfs[@]}" finish > "$work/$top.log" 2>&1; then
  tail -n 30 "$work/$top.log" >&2
  echo "flow: the stock flow failed, see ${work#$root/}/$top.log" >&2
  exit 1
fi
echo "flow: routed and streamed, results in ${results#$root/}"

# Time the final database at each corner alone
platform=$FLOW_HOME/platforms/ihp-sg13g2/lib
declare -A library=(
  [slow]=$platform/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$platform/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  echo "flow: timing the final layout at the $corner corner alone"
  if ! LEMCAS_CORNER=$corner LEMCAS_LIB=${library[$corner]} LEMCAS_ODB=$results/6_final.odb \
      LEMCAS_SPEF=$results/6_final.spef LEMCAS_SDC=$root/flow/lemcas.sdc \
      openroad -no_init -no_splash -exit "$root/flow/corner_slack.tcl" \
      > "$reports/corner_$corner.rpt" 2> "$logs/corner_$corner.log"; then
    cat "$logs/corner_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  fi
done

# Read the figures from the router's reports and the two corner reports
python3 "$root/lemcas/flow_report.py" "$reports" "$logs"
