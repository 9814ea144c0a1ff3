#!/usr/bin/env bash
# A design of flow/designs/ end to end: our cells -> ORFS platform -> synthesis, place, route ->
# 6_final.gds with our GDS merged in -> Magic DRC (full), the kit's KLayout deck, netgen LVS of
# Magic's extraction against the final Verilog (the cells' rule: checks/lvs_report.sh), OpenSTA,
# a PNG.
#   run_block.sh [BUILD [DESIGN OUT]]   (BUILD: e.g. build; DESIGN: wcl_block (default) or
#                                        wcl_gf16; OUT: default BUILD/flow)
# The design folder's prepare.sh writes its Verilog (and, optionally, expect_cells.txt: cells
# that must all be in the routed block) under OUT/design. Everything is written under OUT;
# $FLOW_HOME and $PDK_ROOT are only read.
set -uo pipefail
src=$(cd "$(dirname "$(realpath "$0")")/.." && pwd)
build=$(realpath -m "${1:-$src/build}")
design=${2:-wcl_block}
out=$(realpath -m "${3:-$build/flow}")
ddir=$src/flow/designs/$design
[ -f "$ddir/config.mk" ] && [ -f "$ddir/prepare.sh" ] || { echo "block: no design $design (flow/designs/$design/config.mk, prepare.sh)" >&2; exit 2; }
work=$out/work
chk=$out/checks
top=$(awk '$1 == "export" && $2 == "DESIGN_NAME" {print $4}' "$ddir/config.mk")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for t in openroad yosys sta magic netgen klayout tclsh; do
  command -v $t >/dev/null || { echo "block: $t not on PATH" >&2; exit 2; }
done
[ -x "$build/bin/gen_cells" ] || { echo "block: build $build first (make bin BUILD=...)" >&2; exit 2; }
# Durations for the reader of the summary (no verdict reads them): seconds since boot, monotonic.
now() { cut -d' ' -f1 /proc/uptime; }
secs() { awk -v a="$1" -v b="$2" 'BEGIN{printf "%.1f", b-a}'; }
fail() { echo "block: FAILED: $*" >&2; exit 1; }
mkdir -p "$out" "$chk"
rm -f "$out/summary.txt"  # only this run's verdicts are printed by CI

# 1. Cells (every view the platform needs, in our own folder so parallel tests reading
#    BUILD/cells are not disturbed), the platform, the generated pipeline.
"$build/bin/gen_cells" "$out/cells" > "$out/gen_cells.log" 2>&1 || { cat "$out/gen_cells.log"; fail "gen_cells"; }
bash "$src/flow/platform/make_platform.sh" "$src" "$out/cells" "$out/platform" | tee "$out/platform.log" \
  || fail "platform"
rm -rf "$out/design"; mkdir -p "$out/design"
bash "$ddir/prepare.sh" "$src" "$out" || fail "$design/prepare.sh"

# 2. OpenROAD-flow-scripts, from scratch, to 6_final.gds (the merge is part of `finish`).
rm -rf "$work"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ddir/config.mk" WORK_HOME="$work"
      WCL_SRC="$src" WCL_OUT="$out" NUM_CORES="${NUM_CORES:-2}")
t0=$(now)
"${orfs[@]}" finish > "$out/orfs.log" 2>&1
rc=$?
t_flow=$(secs "$t0" "$(now)")
res=$work/results/wcl/$top/base
logs=$work/logs/wcl/$top/base
if [ $rc -ne 0 ] || [ ! -s "$res/6_final.gds" ]; then
  grep -h "^\[ERROR\|^Error" "$logs"/*.log "$out/orfs.log" 2>/dev/null | sort -u | head -20 >&2
  if grep -q "DRT-0073" "$logs"/*.log 2>/dev/null; then
    echo "block: the router found no via access on a cell pin. Where one mcon with the kit's via" \
         "can land on each pin, keeping met1 spacing to the macro's met1 (flow/checks/pin_access.py):" >&2
    python3 "$src/flow/checks/pin_access.py" "$out/platform/lef/wcl.lef" | grep -v "^PIN_ACCESS" >&2
  fi
  fail "flow stopped after ${t_flow} s (log $out/orfs.log, stage logs $logs)"
fi
gds=$res/6_final.gds

# 3. The cells the design expects are all in the routed block (taps and fills from the flow, the
#    rest from the Verilog); the core is the rows' extent in the final DEF.
awk '/^COMPONENTS/{on=1;next} /^END COMPONENTS/{on=0} on && $1=="-"{print $3}' "$res/6_final.def" \
  | sort | uniq -c > "$chk/cell_usage.txt" && [ -s "$chk/cell_usage.txt" ] || fail "no components read from $res/6_final.def"
missing=$( [ -f "$out/design/expect_cells.txt" ] && while read -r c; do grep -qw "$c" "$chk/cell_usage.txt" || echo "$c"; done \
  < "$out/design/expect_cells.txt" | tr "\n" " ")
cells=$(awk '{n+=$1} END{print n}' "$chk/cell_usage.txt")
core=$(bash "$src/flow/checks/core_area.sh" "$res/6_final.def" "$out/platform/lef/wcl.lef") || fail "core area of $res/6_final.def"
grep -q "post_cts: pc\[3\]" "$logs/4_1_cts.log" || fail "power-clock check after CTS missing"

# 4. Magic DRC, full style, on the flattened merged GDS.
t0=$(now)
rc=0
bash "$src/checks/magic_sealed.sh" -g "$gds" "$src/flow/checks/magic_gds.tcl" "$chk" "$chk/magic_drc.log" \
  WCL_TOP=$top WCL_MODE=drc WCL_OUT=. || rc=$?
t_mdrc=$(secs "$t0" "$(now)")
mdrc=$(awk '/^MAGIC_DRC /{print $3}' "$chk/magic_drc.log")
[ $rc = 0 ] && [ -n "$mdrc" ] || { grep MAGIC_ERROR "$chk/magic_drc.log" >&2; fail "Magic DRC did not run (Magic exit $rc)"; }

# 5. The kit's KLayout deck (feol, beol, offgrid, floating_met).
t0=$(now)
rc=0
bash "$src/checks/klayout_drc.sh" "$gds" "$chk/klayout_drc.lyrdb" > "$chk/klayout_drc.txt" 2>&1 || rc=$?
t_kdrc=$(secs "$t0" "$(now)")
kdrc=$(awk '/^KLAYOUT_DRC /{print $3}' "$chk/klayout_drc.txt")
# klayout_drc.sh: exit 0 for no error, 1 for errors (counted), 2 when the deck did not run.
[ -n "$kdrc" ] && { [ $rc = 0 ] || [ $rc = 1 ]; } || { cat "$chk/klayout_drc.txt" >&2; fail "KLayout DRC did not run (exit $rc)"; }

# 6. LVS: Magic's extraction of the merged GDS against the final Verilog with each cell's CDL,
#    run as for a single cell (checks/netgen_lvs.sh: the project's netgen setup and verdict, no
#    property error, parallel devices counted, every pin matched).
t0=$(now)
rm -f "$chk"/*.ext "$chk/${top}_lvs.spice"
rc=0
bash "$src/checks/magic_sealed.sh" -g "$gds" "$src/flow/checks/magic_gds.tcl" "$chk" "$chk/extract.log" \
  WCL_TOP=$top WCL_MODE=extract WCL_OUT=. || rc=$?
[ $rc = 0 ] && grep -q EXTRACT_DONE "$chk/extract.log" || { tail -5 "$chk/extract.log" >&2; fail "extraction (Magic exit $rc)"; }
xerr=$(bash "$src/checks/extract_errors.sh" "$chk/extract.log") || { echo "$xerr" >&2; fail "extraction (log $chk/extract.log)"; }
tclsh "$src/flow/checks/v2spice.tcl" "$res/6_final.v" $top "$src/cells" "$chk/${top}_schem.spice" VDD VSS \
  > "$chk/v2spice.log" || { cat "$chk/v2spice.log" >&2; fail "schematic netlist"; }
lvs_why=$(bash "$src/checks/netgen_lvs.sh" "$chk/${top}_lvs.spice" $top "$chk/${top}_schem.spice" $top "$chk"); lvs_rc=$?
t_lvs=$(secs "$t0" "$(now)")
[ $lvs_rc != 2 ] || { echo "$lvs_why" >&2; tail -5 "$chk/netgen.log" >&2; fail "netgen LVS did not finish"; }
if [ $lvs_rc = 0 ]; then lvs=match; else lvs="MISMATCH: $(echo "$lvs_why" | head -3 | paste -sd ';' | sed 's/;/; /g')"; fi

# 7. OpenSTA on the final netlist with the routed parasitics, at tt, ss and ff.
rc=0
WCL_LIB_DIR=$out/platform/lib WCL_CORNERS="tt ss ff" WCL_NETLIST=$res/6_final.v WCL_SDC=$res/6_final.sdc \
  WCL_SPEF=$res/6_final.spef WCL_TOP=$top sta -no_splash "$src/flow/checks/sta.tcl" > "$chk/sta.log" 2>&1 || rc=$?
[ $rc = 0 ] && grep -q STA_DONE "$chk/sta.log" || { tail -5 "$chk/sta.log" >&2; fail "OpenSTA (exit $rc)"; }
for k in tt ss ff; do grep -q "^STA_$k WNS -\?[0-9]" "$chk/sta.log" || fail "OpenSTA gave no slacks at $k (log $chk/sta.log)"; done

# 8. Picture of the routed block.
picture=ok
klayout -zz -r "$src/checks/render_png.py" -rd gds="$gds" -rd png="$out/$top.png" -rd width=1400 \
  > "$chk/png.log" 2>&1 && [ -s "$out/$top.png" ] || picture=failed

{
echo "== $top =="
echo "final GDS     : $gds"
echo "flow run time : ${t_flow} s (ORFS synth .. finish; per stage: $logs)"
echo "cells         : $cells instances ($(awk '{printf "%s%s x%s", s, $2, $1; s=", "}' "$chk/cell_usage.txt"))"
echo "core area     : $core"
echo "Magic DRC     : $mdrc errors (drc(full), ${t_mdrc} s)"
echo "KLayout DRC   : $kdrc errors (kit deck feol/beol/offgrid/floating_met, ${t_kdrc} s)"
echo "LVS           : $lvs (netgen, Magic extraction vs 6_final.v + cells' CDL, ${t_lvs} s)"
echo "STA           : $(grep -h '^STA_W\|^STA_T' "$chk/sta.log" | tr '\n' ' ')(report $chk/sta.log)"
echo "STA corners   : $(grep -h '^STA_\(tt\|ss\|ff\) ' "$chk/sta.log" | sed 's/^STA_//' | paste -sd ';' | sed 's/;/; /g') (ns)"
[ -s "$out/platform/lib/nolib.txt" ] && echo "no Liberty    : $(tr '\n' ' ' < "$out/platform/lib/nolib.txt")(not committed: LEF/Verilog blackboxes, untimed; $(grep -c 'Creating black box' "$chk/sta.log") black boxes in STA)"
echo "picture       : $out/$top.png ($picture)"
} | tee "$out/summary.txt"
status=0
[ $picture = ok ] || { echo "block: picture failed (see $chk/png.log)" >&2; status=1; }
[ -z "$missing" ] || { echo "block: catalog cells not in the block: $missing" >&2; status=1; }
[ "$mdrc" = 0 ] || { grep "^WHY" "$chk/magic_drc.log" | head >&2; status=1; }
[ "$kdrc" = 0 ] || { sed -n '2,12p' "$chk/klayout_drc.txt" >&2; status=1; }
[ "$lvs" = match ] || { echo "$lvs_why" | head -20 >&2; status=1; }
exit $status
