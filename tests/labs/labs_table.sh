#!/usr/bin/env bash
# The labs table as make writes it, checked (labs_table_check.py): labs_table must exit 0 and the
# check must pass. Then, in the same run, the same check on damaged copies that it must reject
# for their own reason: a 10 MHz row turned into a truth-table failure, a WCS-QuAL 2-input
# gate's %NED raised to EE-SPFAL's (not below it), SPGAL's lowered to it (each term alone), and
# a row left out.
#   labs_table.sh LABS_TABLE_BIN SRC CELLS WORKDIR
set -euo pipefail
bin=$1; src=$2; cells=$3; work=$4
check=(python3 "$src/tests/labs/labs_table_check.py")
mkdir -p "$work"
rc=0
"$bin" --cells "$cells" --work "$work/run" --out "$work/labs.md" > "$work/labs_table.log" 2>&1 || rc=$?
tail -n 3 "$work/labs_table.log"
echo "labs_table: exit $rc"
# The FAIL rows labs_table named, if any (its stderr, in the log).
sed -n '/^labs_table: [0-9]* FAIL row/,$p' "$work/labs_table.log"
crc=0
"${check[@]}" "$work/labs.md" "$src/tests/cases" > "$work/labs_check.txt" 2>&1 || crc=$?
sed '/^NED/d' "$work/labs_check.txt"
[ $rc = 0 ] && [ $crc = 0 ] || { echo "FAIL the real labs table (labs_table exit $rc, check exit $crc)"; exit 1; }

# caught NAME PATTERN: the check must exit 1 on $work/labs_NAME.md with a line matching PATTERN.
verdict=0
caught() {
  local name=$1 pattern=$2 out r=0
  if cmp -s "$work/labs.md" "$work/labs_$name.md"; then echo "damage: $name changed nothing"; verdict=1; return; fi
  out=$("${check[@]}" "$work/labs_$name.md" "$src/tests/cases" 2>&1) || r=$?
  if [ $r = 1 ] && grep -qE "$pattern" <<< "$out"; then echo "CAUGHT labs table $name: $(grep -m1 -E "$pattern" <<< "$out")"
  else echo "MISSED labs table $name (check exit $r, wanted 1 and /$pattern/):"; sed '/^NED/d' <<< "$out"; verdict=1; fi
}
sed '0,/| 10 | tt | [0-9]/s//| 10 | tt | FAIL: cycle 3: OUT at 0.4 V, wanted high | /' "$work/labs.md" > "$work/labs_fail_row.md"
caught fail_row "^FAIL .* 10 MHz tt: FAIL: cycle 3: OUT at 0.4 V"
# Fields split on '|': $3 gate, $5 MHz, $6 corner, $10 %NED.
awk -F'|' -v OFS='|' 'NR == FNR { if ($3 ~ /^ EE-SPFAL AND\/NAND $/ && $5 + 0 == 10 && $6 == " tt ") ned = $10; next }
  $3 ~ /^ WCS-QuAL AND2\/NAND2 $/ && $5 + 0 == 10 && $6 == " tt " && !done { $10 = ned; done = 1 } { print }' \
  "$work/labs.md" "$work/labs.md" > "$work/labs_ned_not_lowest.md"
caught ned_not_lowest "^FAIL WCS-QuAL AND2/NAND2 10 MHz tt: %NED .* not below EE-SPFAL AND/NAND's"
# The other term alone: SPGAL's %NED lowered to the WCS-QuAL AND's (still below EE-SPFAL's).
awk -F'|' -v OFS='|' 'NR == FNR { if ($3 ~ /^ WCS-QuAL AND2\/NAND2 $/ && $5 + 0 == 10 && $6 == " tt ") ned = $10; next }
  $3 ~ /^ SPGAL AND\/NAND $/ && $5 + 0 == 10 && $6 == " tt " && !done { $10 = ned; done = 1 } { print }' \
  "$work/labs.md" "$work/labs.md" > "$work/labs_ned_not_below_spgal.md"
caught ned_not_below_spgal "^FAIL WCS-QuAL AND2/NAND2 10 MHz tt: %NED .* not below SPGAL AND/NAND's"
awk -F'|' '$5 + 0 == 100 && $6 == " ss " && !done { done = 1; next } { print }' "$work/labs.md" > "$work/labs_row_missing.md"
caught row_missing "^FAIL .*: no row for 100 MHz ss$"
exit $verdict
