#!/usr/bin/env bash
# netgen LVS of a cell's Magic extraction against its hand-written CDL, run by
# checks/netgen_lvs.sh with the project's setup (the kit's, with parallel fets counted) and
# verdict (checks/lvs_report.sh: a match has no property error and no pin that failed to match).
#   lvs.sh CELL MAGDIR CDL WORKDIR [SUBCKT]   -> prints "LVS <cell> match", or "LVS <cell>
#   MISMATCH (see ...)" and the reasons one a line (device and property with both values, pin,
#   device counts; Magic's warnings of shorted ports), exit 1. SUBCKT: the schematic's cell
#   (default CELL).
set -euo pipefail
here=$(dirname "$(realpath "$0")")
cell=$1; magdir=$(realpath "$2"); cdl=$(realpath "$3"); work=$(realpath -m "$4"); subckt=${5:-$1}
for t in magic netgen; do command -v $t >/dev/null || { echo "lvs: $t not on PATH" >&2; exit 2; }; done
[ -f "$cdl" ] || { echo "lvs: schematic not found: $cdl" >&2; exit 2; }
[ -f "$magdir/$cell.mag" ] || { echo "lvs: layout not found: $magdir/$cell.mag" >&2; exit 2; }
mkdir -p "$work"; cd "$work"
rm -f "${cell}_lvs.spice"
mrc=0
bash "$here/magic_sealed.sh" -m "$magdir" "$here/extract.tcl" "$work" extract.log WCL_CELL="$cell" WCL_MODE=lvs || mrc=$?
if [ $mrc != 0 ] || ! grep -q "EXTRACT_DONE" extract.log; then
  echo "lvs: extraction of $cell failed (Magic exit $mrc):" >&2; grep -E "ERROR|rror" extract.log >&2 || tail -5 extract.log >&2; exit 2
fi
xerr=$(bash "$here/extract_errors.sh" extract.log) || { echo "lvs: extraction of $cell: $xerr" >&2; exit 2; }
rc=0; out=$(bash "$here/netgen_lvs.sh" "${cell}_lvs.spice" "$cell" "$cdl" "$subckt" "$work") || rc=$?
if [ $rc = 0 ]; then
  echo "LVS $cell match"
elif [ $rc = 1 ]; then
  echo "LVS $cell MISMATCH (see $work/lvs.report)"
  echo "$out"
  grep -h "Ports .* are electrically shorted" extract.log | sort -u | sed 's/^Warning: */Magic: /' || true
  exit 1
else
  echo "lvs: $out (netgen's log: $work/netgen.log)" >&2; tail -5 netgen.log >&2 || true; exit 2
fi
