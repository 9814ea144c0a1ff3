#!/usr/bin/env bash
# Copies every lab reference's layout to a folder a learner can start from and edit.
#   export_mag.sh SRC CELLS OUT    (make mag: OUT = build/mag)
# A file already in OUT is kept, never overwritten: it may hold a learner's edits.
set -euo pipefail
src=$1; cells=$2; out=$3
mkdir -p "$out"
n=0 kept=0
for spec in "$src"/tests/cases/lab*_*/spec.txt; do
  cell=$(awk '$1 == "cell" {print $2}' "$spec")
  [ -n "$cell" ] || { echo "export_mag: no 'cell' line in $spec" >&2; exit 2; }
  [ -f "$cells/mag/$cell.mag" ] || { echo "export_mag: $cells/mag/$cell.mag not generated (make cells)" >&2; exit 2; }
  if [ -e "$out/$cell.mag" ]; then
    if cmp -s "$cells/mag/$cell.mag" "$out/$cell.mag"; then n=$((n + 1)); else echo "export_mag: kept your $out/$cell.mag (it differs from the reference)"; kept=$((kept + 1)); fi
    continue
  fi
  cp "$cells/mag/$cell.mag" "$out/$cell.mag"
  n=$((n + 1))
done
echo "export_mag: $n reference layouts in $out, $kept edited copies kept"
