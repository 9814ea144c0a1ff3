#!/usr/bin/env bash
# make mag's script: every spec's cell exported under its own name (the grader wants the file
# named as the cell), in magscale 1 2; a second run keeps a learner's edited copy.
#   export_mag_test.sh SRC CELLS WORK
set -euo pipefail
src=$1; cells=$2; work=$3; fail=0; n=0
rm -rf "$work"
bash "$src/tools/export_mag.sh" "$src" "$cells" "$work"
for spec in "$src"/tests/cases/lab*_*/spec.txt; do
  cell=$(awk '$1 == "cell" {print $2}' "$spec")
  n=$((n + 1))
  if [ -n "$cell" ] && [ -f "$work/$cell.mag" ] && grep -q "^magscale 1 2$" "$work/$cell.mag"; then echo "PASS   $cell.mag exported"
  else echo "WRONG  ${cell:-(no cell in $spec)}.mag missing or not magscale 1 2"; fail=1; fi
done
[ $n -gt 0 ] || { echo "WRONG  no lab spec under $src/tests/cases"; fail=1; }
echo "# edited" >> "$work/wcl__wcs_buf_1.mag"
out=$(bash "$src/tools/export_mag.sh" "$src" "$cells" "$work")
if [ "$(tail -n 1 "$work/wcl__wcs_buf_1.mag")" = "# edited" ] && grep -q "kept your" <<< "$out"; then echo "PASS   edited copy kept"
else echo "WRONG  edited copy overwritten: $out"; fail=1; fi
exit $fail
