#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
results=$work/results/sky130hd/rivel_ctrl/base
reports=$work/reports/sky130hd/rivel_ctrl/base

# a whole run every time; the make flags of a calling make would reach the flow's own variables
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
unset MAKEFLAGS MAKELEVEL MFLAGS
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# route with the slow corner's period
"${flow[@]}" finish > "$work/flow.log" 2>&1
RIVEL_RESULTS=$results RIVEL_REPORTS=$reports \
  openroad -no_init -no_splash -threads 2 -exit "$root/flow/check.tcl" > "$work/check.log" 2>&1

# time the routed design once at each corner, with the flow's own library of that corner
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  liberty=$("${flow[@]}" -s "print-$name" | sed -n "s/^$name: //p")
  RIVEL_CORNER=$corner RIVEL_LIBERTY=$liberty RIVEL_RESULTS=$results RIVEL_REPORTS=$reports \
    sta -no_init -no_splash -exit "$root/flow/corner.tcl" > "$work/sta_$corner.log" 2>&1
done
