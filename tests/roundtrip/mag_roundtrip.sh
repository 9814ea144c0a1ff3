#!/usr/bin/env bash
# The core's .mag, loaded by Magic and written back as GDS, means what the core's GDS means.
#   mag_roundtrip.sh CELLS_DIR WORK TOP...
set -euo pipefail
here=$(dirname "$(realpath "$0")")
cells=$(realpath "$1"); work=$(realpath -m "$2"); shift 2
rc="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
mkdir -p "$work"
[ $# -gt 0 ] || { echo "MAG_ROUNDTRIP: no layout named"; exit 1; }
fail=0
for top in "$@"; do
  out="$work/$top.magic.gds"; rm -f "$out"
  mrc=0
  WCL_CELL=$top WCL_MAGDIR=$cells/mag WCL_OUT=$out magic -dnull -noconsole -rcfile "$rc" \
    "$here/../../checks/mag_gds_write.tcl" > "$work/$top.log" 2>&1 || mrc=$?
  if [ $mrc != 0 ] || ! grep -q MAG_GDS_DONE "$work/$top.log" || [ ! -s "$out" ]; then
    echo "MAG_ROUNDTRIP $top: Magic wrote no GDS (exit $mrc; see $work/$top.log)"; fail=1; continue
  fi
  klayout -b -r "$here/mag_compare.py" -rd core="$cells/gds/$top.gds" -rd magic="$out" -rd top="$top" || fail=1
done
exit $fail
