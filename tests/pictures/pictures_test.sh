#!/usr/bin/env bash
# Renders a 1-site and a 26-site cell with checks/render_png.py and asserts on the PNGs:
# they exist, their size is sensible (never squeezed below a row's minimum height), they are not
# blank and carry a title; a missing input GDS fails with a clear message and no PNG.
#   pictures_test.sh SRC CELLS OUT
set -uo pipefail
src=$1 cells=$2 out=$3
rm -rf "$out"; mkdir -p "$out"
stats="python3 $src/tests/pictures/png_stats.py"
fails=0
bad() { echo "FAIL: $*"; fails=$((fails + 1)); }

# name, extra klayout arguments; the 26-site cell goes the way the datasheets call it (width=600)
check() {
  local cell=$1; shift
  local png=$out/$cell.png
  klayout -zz -r "$src/checks/render_png.py" -rd gds="$cells/gds/$cell.gds" -rd png="$png" "$@" \
    > "$out/$cell.log" 2>&1 || { bad "$cell: render exit $?"; cat "$out/$cell.log"; return; }
  [ -s "$png" ] || { bad "$cell: no PNG"; return; }
  local st; st=$($stats "$png") || { bad "$cell: PNG does not decode"; return; }
  read -r w h ncol frac dark <<< "$st"
  echo "$cell: ${w}x${h} px, $ncol colours, non-white $frac, title pixels $dark"
  # what the script says it wrote is what the file holds
  grep -q "(${w}x${h} px" "$out/$cell.log" || bad "$cell: log size differs from ${w}x${h}"
  # the title, a 300 px row, the scale bar: below 550 px the row was squeezed again
  [ "$h" -ge 550 ] || bad "$cell: height $h < 550"
  [ "$h" -le 4000 ] || bad "$cell: height $h > 4000"
  [ "$w" -ge 600 ] && [ "$w" -le 4000 ] || bad "$cell: width $w outside 600..4000"
  # the kit's colours, stipples and label inks: a blank or one-colour image has few
  [ "$ncol" -ge 20 ] || bad "$cell: only $ncol distinct colours"
  awk -v f="$frac" 'BEGIN { exit !(f >= 0.05 && f <= 0.9) }' || bad "$cell: non-white fraction $frac"
  [ "$dark" -ge 200 ] || bad "$cell: no title text in the top band ($dark dark pixels)"
  echo "$w $h" > "$out/$cell.size"
}
check wcl__tap_1
check wcl__wcs_and2_1 -rd width=600 -rd title="wcl__wcs_and2_1 (adiabatic)" -rd sites=26
grep -q "pin labels" "$out/wcl__wcs_and2_1.log" && ! grep -q " 0 pin labels" "$out/wcl__wcs_and2_1.log" \
  || bad "wcl__wcs_and2_1: no pin labels drawn"

# both rows are drawn at the same height class, the 26-site one wider than the 1-site one
if [ -s "$out/wcl__tap_1.size" ] && [ -s "$out/wcl__wcs_and2_1.size" ]; then
  read -r w1 h1 < "$out/wcl__tap_1.size"; read -r w26 h26 < "$out/wcl__wcs_and2_1.size"
  [ "$w26" -gt "$w1" ] || bad "26-site picture ($w26 px) not wider than the 1-site one ($w1 px)"
fi

# a missing input: non-zero exit, a message naming the file, no PNG left behind
rc=0
klayout -zz -r "$src/checks/render_png.py" -rd gds="$out/no_such.gds" -rd png="$out/no_such.png" \
  > "$out/missing.log" 2>&1 || rc=$?
[ "$rc" -ne 0 ] || bad "missing GDS: exit 0"
grep -q "input GDS not found: $out/no_such.gds" "$out/missing.log" || { bad "missing GDS: no clear message"; cat "$out/missing.log"; }
[ ! -e "$out/no_such.png" ] || bad "missing GDS: a PNG was written"
echo "missing GDS: exit $rc, $(grep -o 'render_png: .*' "$out/missing.log")"

[ "$fails" -eq 0 ] && echo "pictures: PASS" || { echo "pictures: $fails failure(s)"; exit 1; }
