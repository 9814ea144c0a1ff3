#!/usr/bin/env bash
# OpenROAD's own pin access on one cell alone: one instance of MASTER (each signal pin on its own
# net to a block pin) in an empty 40 x 37 um block on the kit's tracks, in orientation R0 and MX.
#   pin_access_drt.sh PLATFORM_DIR MASTER [WORK]   -> "PIN_ACCESS_DRT <master> <orient> ok|<pins>"
# PLATFORM_DIR: the run-time platform (BUILD/flow/platform). Exit 1 if any pin has no access.
set -uo pipefail
plat=$(realpath "$1"); m=$2; work=$(realpath -m "${3:-/tmp/pin_access_drt.$$}")
mkdir -p "$work"; cd "$work"
pins=$(awk -v m="$m" '$1=="MACRO"{c=$2} c==m && $1=="PIN" && $2!="VPWR" && $2!="VGND"{print $2}' "$plat/lef/wcl.lef")
[ -n "$pins" ] || { echo "pin_access_drt: no macro $m in $plat/lef/wcl.lef" >&2; exit 2; }
{ echo "module top ($(for p in $pins; do printf 'p_%s, ' "$p"; done | sed 's/, $//'));"
  for p in $pins; do echo "  inout p_$p;"; done
  echo "  $m u0 ($(for p in $pins; do printf '.%s(p_%s), ' "$p" "$p"; done | sed 's/, $//'));"
  echo "endmodule"; } > top.v
status=0
for o in R0 MX; do
  y=9.99; [ $o = MX ] && y=13.32
  cat > pa.tcl <<EOT
read_lef $plat/lef/sky130_fd_sc_hs.tlef
read_lef $plat/lef/wcl.lef
read_verilog top.v
link_design top
initialize_floorplan -die_area {0 0 40.32 36.63} -core_area {4.8 3.33 35.52 33.3} -site wcl_site
source $plat/make_tracks.tcl
set i [[ord::get_db_block] findInst u0]
\$i setOrient $o
\$i setLocation [ord::microns_to_dbu 14.4] [ord::microns_to_dbu $y]
\$i setPlacementStatus PLACED
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met5
catch {pin_access}
EOT
  rc=0; openroad -no_init -exit pa.tcl > "pa_$o.log" 2>&1 || rc=$?
  [ $rc = 0 ] && grep -q "Start pin access" "pa_$o.log" \
    || { echo "pin_access_drt: OpenROAD did not run (exit $rc), see $work/pa_$o.log" >&2; exit 2; }
  bad=$(grep -o 'No access point for u0/[A-Za-z_0-9]*' "pa_$o.log" | sed 's|.*u0/||' | tr '\n' ' ')
  if [ -z "$bad" ]; then echo "PIN_ACCESS_DRT $m $o ok"; else echo "PIN_ACCESS_DRT $m $o no access: $bad"; status=1; fi
done
exit $status
