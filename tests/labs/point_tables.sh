#!/usr/bin/env bash
# make corners / make sweep as make runs them (same tool, same folders), their tables checked
# by point_tables_check.py, then the same check on damaged copies that it must reject in this
# run, each for its own reason: a row left out, and a WCS-QuAL corner turned FAIL (corners) or a
# gate's lowest working supply misstated (sweep).
#   point_tables.sh corners|sweep TOOL_BIN SRC CELLS OUT_DIR JOBS
set -euo pipefail
mode=$1; bin=$2; src=$3; cells=$4; out=$5; jobs=$6
check=(python3 "$src/tests/labs/point_tables_check.py" "$mode")
mkdir -p "$out"
SECONDS=0  # the tool's duration, for the reader only
rc=0
"$bin" --cells "$cells" --work "$out/run" --out "$out" --jobs "$jobs" > "$out/$mode.log" 2>&1 || rc=$?
awk '/sessions|wrote/ && !/ of [0-9]+ sessions:/ && n++ < 4' "$out/$mode.log"
echo "$mode: tool exit $rc after $SECONDS s"
"${check[@]}" "$out" "$src/tests/cases"
[ $rc = 0 ] || { echo "FAIL $mode: the tool exited $rc"; exit 1; }

dmg=$out/damaged; rm -rf "$dmg"
caught() {  # caught NAME PATTERN: the check must exit 1 on the copy in $dmg/NAME with a line matching PATTERN
  local r=0
  "${check[@]}" "$dmg/$1" "$src/tests/cases" > "$dmg/$1.check" 2>&1 || r=$?
  if [ $r = 1 ] && grep -qE "$2" "$dmg/$1.check"; then echo "CAUGHT $mode: $1 ($(grep -m1 -E "$2" "$dmg/$1.check"))"
  else echo "MISSED $mode: $1 (check exit $r, wanted 1 and /$2/)"; cat "$dmg/$1.check"; return 1; fi
}
copy() { mkdir -p "$dmg/$1" && cp "$out"/$mode.tsv "$out"/$mode.md "$dmg/$1/" && { [ "$mode" = corners ] || cp "$out/sweep.png" "$dmg/$1/"; }; }
ok=0
copy row_left_out
awk -F'\t' 'NR > 1 && $1 == "WCS-QuAL" && !done { done = 1; next } { print }' "$out/$mode.tsv" > "$dmg/row_left_out/$mode.tsv"
caught row_left_out "^FAIL: $mode: no row for " || ok=1
if [ "$mode" = corners ]; then
  copy wcs_fails_at_ff
  awk -F'\t' 'BEGIN { OFS = "\t" } NR > 1 && $1 == "WCS-QuAL" && $3 == "FF" && !done { $12 = "FAIL: cycle 3: OUT at 0.40 V, wanted high"; done = 1 } { print }' \
    "$out/corners.tsv" > "$dmg/wcs_fails_at_ff/corners.tsv"
  caught wcs_fails_at_ff "^FAIL: corners: WCS-QuAL .* is not functional at FF" || ok=1
else
  copy lowest_supply_misstated
  sed '0,/\(| wcl__wcs_buf_1 | \)[^|]*|/s//\19.9 V |/' "$out/sweep.md" > "$dmg/lowest_supply_misstated/sweep.md"
  caught lowest_supply_misstated "^FAIL: sweep.md: wcl__wcs_buf_1 at .* says 9.9 V" || ok=1
fi
exit $ok
