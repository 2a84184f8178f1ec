#!/usr/bin/env bash
# Runs the kit's stock OpenROAD-flow-scripts on rtl/gailad_cal.sv (flow/config.mk, flow/gailad_cal.sdc)
# in build/flow/, through detailed route and the final report (6_finish.rpt), then one OpenROAD
# session on the routed design that writes 6_corners.rpt: the worst setup and hold slack at each
# corner and the power at typical. benches/flow.py reads the reports.
# Usage: bash flow/run.sh [OUTDIR]   (default build/flow; it is emptied first)
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
OUT="${1:-$ROOT/build/flow}"
[ -n "${FLOW_HOME:-}" ] || { echo "run.sh: FLOW_HOME is not set (the kit's OpenROAD-flow-scripts)" >&2; exit 1; }
case "$OUT" in
  ""|/|"$ROOT"|"$ROOT/"|"$HOME") echo "run.sh: will not empty $OUT" >&2; exit 1 ;;
esac
rm -rf "$OUT"
mkdir -p "$OUT"
cd "$OUT"
export GAILAD_ROOT="$ROOT" NUM_CORES="${NUM_CORES:-2}" TMPDIR=/tmp
# routing tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1 to Metal5; the platform's
# miss it) and a global-route layer adjustment of 0.3: config.mk names these two files
for m in Metal1 Metal2 Metal3 Metal4 Metal5; do
  echo "make_tracks $m -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42"
done > make_tracks.tcl
echo "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28" >> make_tracks.tcl
echo "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0" >> make_tracks.tcl
cat > fastroute.tcl <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL
export FLOW_RUN_DIR="$OUT"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" finish > flow.log 2>&1 || {
  tail -30 flow.log >&2; echo "run.sh: the flow failed (log $OUT/flow.log)" >&2; exit 1; }
RES="$OUT/results/ihp-sg13g2/gailad_cal/base"
REP="$OUT/reports/ihp-sg13g2/gailad_cal/base"
# the routed design with the flow's own extraction, in one session: worst setup and hold slack
# at each of the flow's corners (the SDC's 5 % derate in force), and power at typical (1.2 V,
# 25 C) with the default activity (inputs 0.1 a cycle, registers propagated)
LIB="$FLOW_HOME/platforms/ihp-sg13g2/lib"
cat > corners.tcl <<TCL
define_corners slow fast typ
read_liberty -corner slow $LIB/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $LIB/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ  $LIB/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $RES/6_final.odb
read_sdc $RES/6_final.sdc
read_spef $RES/6_final.spef
set_propagated_clock [all_clocks]
foreach c {slow fast} {
  foreach {d name} {max setup min hold} {
    set p [lindex [find_timing_paths -path_delay \$d -corner \$c -sort_by_slack] 0]
    puts "corner \$c \${name}_slack_ns [get_property \$p slack] [get_full_name [get_property \$p endpoint]]"
  }
}
puts "power at typ (1.2 V, 25 C):"
report_power -corner typ
TCL
openroad -exit -no_init corners.tcl > "$REP/6_corners.rpt" 2> corners.err || {
  echo "run.sh: the corner and power report failed (log $OUT/corners.err)" >&2; exit 1; }
echo "run.sh: reports in $REP"
