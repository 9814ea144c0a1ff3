#!/usr/bin/env bash
# A copy of wcl__inv_1__tt.lib with cell_rise at point (2,2) halved must fail --verify at that
# point; the untouched file must pass at the same point in the same run.
#   damage_halved_delay.sh CHARACTERIZE SRC CELLS WORKDIR
set -euo pipefail
char=$1; src=$2; cells=$3; work=$4
. "$src/tests/damage/lib.sh"
orig=$src/cells/wcl__inv_1/wcl__inv_1__tt.lib
dmg=$work/wcl__inv_1__tt_halved.lib
mkdir -p "$work"
[ -f "$orig" ] || { echo "damage: $orig is not there"; exit 2; }
# Row 3 (i = 2) of the cell_rise values, third number (j = 2), halved.
python3 - "$orig" "$dmg" <<'PY' || exit 2
import re, sys
text = open(sys.argv[1]).read()
start = text.index('cell_rise (')
vals = text.index('values (', start)
end = text.index(');', vals)
rows = re.findall(r'"([^"]*)"', text[vals:end])
nums = rows[2].split(', ')
old = nums[2]
nums[2] = '%.6g' % (float(old) / 2)
block = text[vals:end].replace('"%s"' % rows[2], '"%s"' % ', '.join(nums), 1)
open(sys.argv[2], 'w').write(text[:vals] + block + text[end:])
print('damage: wcl__inv_1 tt cell_rise (2,2): %s -> %s' % (old, nums[2]))
PY
# --verify's verdict line first, so expect_pass shows the numbers it passed with.
verify_point() {
  local out rc=0; out=$("$char" --verify "$1" --arc cell_rise --point 2,2 --cells "$cells" --work "$2") || rc=$?
  sed -n '/relative difference/p' <<< "$out"; printf '%s\n' "$out"; return $rc
}
expect_pass "wcl__inv_1__tt.lib cell_rise (2,2)" verify_point "$orig" "$work/orig"
expect_caught "halved cell_rise (2,2)" "verify: FAIL" verify_point "$dmg" "$work/dmg"
exit $verdicts
