#!/usr/bin/env bash
# netgen LVS of a cell's Magic extraction against its hand-written CDL (kit setup file).
#   lvs.sh CELL MAGDIR CDL WORKDIR [SUBCKT]   -> prints "LVS <cell> match|MISMATCH", exit 1
#   unless netgen reports "Circuits match uniquely". SUBCKT: the schematic's cell (default CELL).
set -euo pipefail
here=$(dirname "$(realpath "$0")")
cell=$1; magdir=$(realpath "$2"); cdl=$(realpath "$3"); work=$(realpath -m "$4"); subckt=${5:-$1}
setup="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/netgen/sky130A_setup.tcl"
for t in magic netgen; do command -v $t >/dev/null || { echo "lvs: $t not on PATH" >&2; exit 2; }; done
[ -f "$setup" ] || { echo "lvs: netgen setup not found: $setup" >&2; exit 2; }
[ -f "$cdl" ] || { echo "lvs: schematic not found: $cdl" >&2; exit 2; }
[ -f "$magdir/$cell.mag" ] || { echo "lvs: layout not found: $magdir/$cell.mag" >&2; exit 2; }
mkdir -p "$work"; cd "$work"
rm -f "${cell}_lvs.spice" lvs.report netgen_schematic.cdl
bash "$here/magic_sealed.sh" -m "$magdir" "$here/extract.tcl" "$work" extract.log WCL_CELL="$cell" WCL_MODE=lvs || true
grep -q "EXTRACT_DONE" extract.log || { echo "lvs: extraction of $cell failed:" >&2; grep -E "ERROR|rror" extract.log >&2 || tail -5 extract.log >&2; exit 2; }
# netgen is handed short relative names only: with a file name past about 256 characters (a
# checkout deep in a long path) it reads the netlist and then writes no report at all.
cp "$cdl" netgen_schematic.cdl
netgen -batch lvs "${cell}_lvs.spice $cell" "netgen_schematic.cdl $subckt" "$setup" lvs.report > netgen.log 2>&1 || true
if grep -q "Circuits match uniquely" lvs.report; then
  echo "LVS $cell match"
else
  echo "LVS $cell MISMATCH (see $work/lvs.report)"
  grep -E "mismatch|Mismatch|do not match|Netlists do not|not match" lvs.report | head -5
  exit 1
fi
