#!/usr/bin/env bash
# make corners / make sweep as make runs them (same tool, same folders), their tables checked
# by point_tables_check.py, then the same check on damaged copies that it must reject in this
# run: a row left out, and a WCS-QuAL corner turned FAIL (corners) or a gate's lowest working
# supply misstated (sweep).
#   point_tables.sh corners|sweep TOOL_BIN SRC CELLS OUT_DIR JOBS
set -u
mode=$1; bin=$2; src=$3; cells=$4; out=$5; jobs=$6
check="python3 $src/tests/labs/point_tables_check.py $mode"
mkdir -p "$out"
start=$(date +%s)
"$bin" --cells "$cells" --work "$out/run" --out "$out" --jobs "$jobs" > "$out/$mode.log" 2>&1
rc=$?
grep -E "sessions|wrote" "$out/$mode.log" | grep -vE " of [0-9]+ sessions:" | head -n 4
echo "$mode: tool exit $rc after $(( $(date +%s) - start )) s"
$check "$out" "$src/tests/cases" || exit 1
[ $rc = 0 ] || exit 1

dmg=$out/damaged; rm -rf "$dmg"
caught() {  # caught NAME: the check must reject the copy in $dmg/NAME
  if $check "$dmg/$1" "$src/tests/cases" > "$dmg/$1.check" 2>&1; then echo "MISSED $mode: $1"; return 1; fi
  echo "CAUGHT $mode: $1 ($(grep -m1 ^FAIL "$dmg/$1.check"))"
}
copy() { mkdir -p "$dmg/$1" && cp "$out"/$mode.tsv "$out"/$mode.md "$dmg/$1/" && { [ "$mode" = corners ] || cp "$out/sweep.png" "$dmg/$1/"; }; }
ok=0
copy row_left_out
awk -F'\t' 'NR > 1 && $1 == "WCS-QuAL" && !done { done = 1; next } { print }' "$out/$mode.tsv" > "$dmg/row_left_out/$mode.tsv"
caught row_left_out || ok=1
if [ "$mode" = corners ]; then
  copy wcs_fails_at_ff
  awk -F'\t' 'BEGIN { OFS = "\t" } NR > 1 && $1 == "WCS-QuAL" && $3 == "FF" && !done { $12 = "FAIL: cycle 3: OUT at 0.40 V, wanted high"; done = 1 } { print }' \
    "$out/corners.tsv" > "$dmg/wcs_fails_at_ff/corners.tsv"
  caught wcs_fails_at_ff || ok=1
else
  copy lowest_supply_misstated
  sed '0,/\(| wcl__wcs_buf_1 | \)[^|]*|/s//\19.9 V |/' "$out/sweep.md" > "$dmg/lowest_supply_misstated/sweep.md"
  caught lowest_supply_misstated || ok=1
fi
exit $ok
