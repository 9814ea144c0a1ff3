#!/usr/bin/env bash
# wcl_gf16's netlist: a candidate's when WCL_NETLIST names one (lab 7), else the reference
# generated from the polynomial (gen_gf16.py). Either must have passed the lab-7 static checks.
#   prepare.sh SRC OUT   (OUT: run_block.sh's folder)
set -euo pipefail
src=$1; out=$2
if [ -n "${WCL_NETLIST:-}" ]; then
  [ -s "$WCL_NETLIST" ] || { echo "prepare: no netlist at $WCL_NETLIST" >&2; exit 1; }
  cp "$WCL_NETLIST" "$out/design/wcl_gf16.v"
  echo "prepare: candidate $WCL_NETLIST"
else
  python3 "$src/flow/designs/wcl_gf16/gen_gf16.py" "$out/design/wcl_gf16.v"
fi
