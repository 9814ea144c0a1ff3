#!/usr/bin/env bash
# Magic DRC must refuse a cell with nothing in it (exit 2, "is empty"), not count its 0 errors
# as clean; the inverter between its taps, checked in the same run, passes.
#   drc_empty_cell.sh SRC CELLS WORK
set -euo pipefail
src=$1; cells=$2; work=$3
rm -rf "$work"; mkdir -p "$work/mag"
printf 'magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>\n' > "$work/mag/empty_cell.mag"
status=0
rc=0; out=$(bash "$src/checks/magic_drc.sh" ctx_wcl__inv_1 "$cells/mag" "$work/inv.log" 2>&1) || rc=$?
if [ $rc = 0 ]; then echo "PASS   ctx_wcl__inv_1: $out"; else echo "WRONG  ctx_wcl__inv_1 should pass (exit $rc): $out"; status=1; fi
rc=0; out=$(bash "$src/checks/magic_drc.sh" empty_cell "$work/mag" "$work/empty.log" 2>&1) || rc=$?
if [ $rc = 2 ] && grep -q "MAGIC_ERROR empty_cell is empty" <<< "$out"; then echo "CAUGHT empty cell: exit 2, $(grep -m1 MAGIC_ERROR <<< "$out")"
else echo "MISSED empty cell (exit $rc, wanted 2 and 'is empty'): $out"; status=1; fi
exit $status
