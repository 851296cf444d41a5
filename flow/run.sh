#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh    Stock ORFS flow of trim_sar, RTL to routed layout
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${FLOW_CORES:-2}

for tool in make yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool"; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "missing ORFS flow in $flow_home"; exit 1; }

rm -rf "$work"
mkdir -p "$work/scripts"

# ----------------------------------------------------------------------------
# Platform overrides
# ----------------------------------------------------------------------------

# The platform's Metal1 to Metal5 tracks miss the cells' grid, which slows
# detailed routing down.
cat > "$work/scripts/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
TCL

cat > "$work/scripts/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# Timing is repaired here rather than inside the CTS step, so that the SDC
# is read again with the tree built and the port budgets follow it.
cat > "$work/scripts/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

started=$(date +%s)
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish
# The flow's own make lvs is left out. On this platform it checks nothing and
# only writes 'LVS not supported on this platform' into 6_lvs.lvsdb.
echo "flow run time: $(( $(date +%s) - started )) s" | tee "$work/run_time.txt"

results=$work/results/ihp-sg13g2/trim_sar/base
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || { echo "flow left no $file"; exit 1; }
done
cp "$results/6_final.v" "$work/trim_sar_final.v"
