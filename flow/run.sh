#!/usr/bin/env bash
# ragexc_ctrl through the stock ORFS flow on sky130hd, timed and checked, into the folder given
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUT_DIR" >&2
  exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for command in make openroad yosys klayout magic awk; do
  command -v "$command" >/dev/null 2>&1 || fail "$command is not on PATH"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS flow"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
rules=$PDK_ROOT/sky130A/libs.tech/openlane
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
masters=$cells/spice/sky130_fd_sc_hd.spice
[ -f "$masters" ] || fail "$masters not found"
[ -f "$magicrc" ] || fail "$magicrc not found"

# A report left from an earlier run must never be read as this run's.
rm -rf "$out/orfs" "$out/timing" "$out/extract" "$out/checks.log" "$out/extract.log" "$out"/ragexc_ctrl.*
mkdir -p "$out/timing"

# stock flow
# yosys-abc hangs when TMPDIR is long, so the flow gets /tmp.
started=$(date +%s)
threads=${FLOW_CORES:-2}
# The stock flow is not safe to run in parallel, so it must not inherit a calling
# make's jobs (make -j).
orfs=(env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs"
      RAGEXC_ROOT="$root" NUM_CORES="$threads")
TMPDIR=/tmp "${orfs[@]}" > "$out/orfs.log" 2>&1 || fail "ORFS stopped, see $out/orfs.log"
TMPDIR=/tmp "${orfs[@]}" drc >> "$out/orfs.log" 2>&1 || fail "the KLayout DRC stopped, see $out/orfs.log"
results=$out/orfs/results/sky130hd/ragexc_ctrl/base
reports=$out/orfs/reports/sky130hd/ragexc_ctrl/base
odb=$results/6_final.odb
[ -f "$odb" ] || fail "$odb not found"

# figures from a log: "flow_figure NAME VALUE" lines
figure() {
  local value
  value=$(awk -v name="$2" '$1 == "flow_figure" && $2 == name { print $3 }' "$1")
  [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $2 in $1"
  echo "$value"
}

# timing, one corner at a time
# The kit's slow views stop at 100 C and its fast ones at 1.95 V, the nearest to the
# specification's 125 C and 1.98 V.
setup=""
hold=""
electrical=0
while read -r corner lib rc; do
  log=$out/timing/$corner.log
  FLOW_ODB=$odb FLOW_LIB=$cells/lib/sky130_fd_sc_hd__$lib.lib \
  FLOW_RCX=$rules/rules.openrcx.sky130A.$rc.calibre FLOW_SDC=$root/flow/constraint.sdc \
  FLOW_CORNER=$corner FLOW_OUT=$out/timing \
    openroad -exit -no_init -threads "$threads" "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at $corner stopped, see $log"
  corner_setup=$(figure "$log" setup_slack_ns)
  corner_hold=$(figure "$log" hold_slack_ns)
  corner_electrical=$(figure "$log" electrical_violations)
  echo "setup_slack_${corner}_ns = $corner_setup"
  echo "hold_slack_${corner}_ns = $corner_hold"
  setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
  hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
  electrical=$((electrical + corner_electrical))
done <<'CORNERS'
ss_hot ss_100C_1v60 max
ss_cold ss_n40C_1v60 max
ff_cold ff_n40C_1v95 min
ff_hot ff_100C_1v95 min
CORNERS

# checks on the routed block
FLOW_ODB=$odb FLOW_MASTERS=$masters FLOW_CDL=$out/ragexc_ctrl.cdl \
  openroad -exit -no_init -threads "$threads" "$root/flow/checks.tcl" > "$out/checks.log" 2>&1 \
  || fail "the antenna check or write_cdl stopped, see $out/checks.log"
antennas=$(figure "$out/checks.log" antenna_violations)
open=$(figure "$out/checks.log" open_nets)

# The router writes its report empty when it leaves no violation.
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt not found"
route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
layout_drc=$(tr -d '[:space:]' < "$reports/6_drc_count.rpt" 2>/dev/null || true)
[[ "$layout_drc" =~ ^[0-9]+$ ]] || fail "no count in $reports/6_drc_count.rpt"

# routed block for ngspice, by cells and as extracted
# The ports are put in the order of cells/ragexc.spice.
ports="CLK RST_N TEST_I TEST_O EN_IN PARK_IN EN_TEST EN_SENSE SEL_S SEL_R PHASE VDD VSS"
awk -v ports="$ports" -v masters="$masters" -f "$root/flow/cdl_spice.awk" "$out/ragexc_ctrl.cdl" \
  > "$out/ragexc_ctrl.spice.partial" || fail "the netlist for ngspice was not written"
mkdir -p "$out/extract"
FLOW_GDS=$results/6_final.gds FLOW_OUT=$out/extract \
  magic -dnull -noconsole -rcfile "$magicrc" "$root/flow/extract.tcl" > "$out/extract.log" 2>&1 \
  || fail "Magic stopped, see $out/extract.log"
[ -f "$out/extract/ragexc_ctrl.ext.spice" ] || fail "Magic wrote no netlist, see $out/extract.log"
awk -v ports="$ports" -f "$root/flow/ext_spice.awk" "$out/extract/ragexc_ctrl.ext.spice" \
  > "$out/ragexc_ctrl.ext.spice.partial" || fail "the extracted netlist for ngspice was not written"

# Every transistor of the cells must come out of the layout, and no other.
cells_count=$(awk '$1 == ".subckt" { cell = $2; top = (cell == "ragexc_ctrl") }
  /^X/ { if (top) placed[$NF]++; else if (/sky130_fd_pr__/) inside[cell]++ }
  END { for (cell in placed) total += placed[cell] * inside[cell]; print total + 0 }' "$out/ragexc_ctrl.spice.partial")
extracted_count=$(grep -c '^X' "$out/ragexc_ctrl.ext.spice.partial" || true)
[ "$cells_count" -gt 0 ] && [ "$cells_count" -eq "$extracted_count" ] \
  || fail "Magic found $extracted_count transistors, the cells hold $cells_count"
echo "flow: $extracted_count transistors extracted, as many as the cells hold"
mv "$out/ragexc_ctrl.spice.partial" "$out/ragexc_ctrl.spice"
mv "$out/ragexc_ctrl.ext.spice.partial" "$out/ragexc_ctrl.ext.spice"

# figures
echo "route_drc_violations = $route_drc"
echo "klayout_drc_violations = $layout_drc"
echo "antenna_violations = $antennas"
echo "open_nets = $open"
echo "electrical_violations = $electrical"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((route_drc + layout_drc + antennas + open + electrical))"
echo "flow_seconds = $(( $(date +%s) - started ))"
