#!/usr/bin/env bash
# The comparison behind liberty.regenerated_equal must catch an edited committed number: a
# copy of wcl__buf_1__ss.lib with one fall_transition value raised by 0.1 % differs from the
# original; the original equals itself.
#   damage_edited_number.sh CHARACTERIZE SRC WORKDIR
set -euo pipefail
char=$1; src=$2; work=$3
. "$src/tests/damage/lib.sh"
orig=$src/cells/wcl__buf_1/wcl__buf_1__ss.lib
dmg=$work/wcl__buf_1__ss_edited.lib
mkdir -p "$work"
[ -f "$orig" ] || { echo "damage: $orig is not there"; exit 2; }
python3 - "$orig" "$dmg" <<'PY' || exit 2
import re, sys
text = open(sys.argv[1]).read()
vals = text.index('values (', text.index('fall_transition ('))
m = re.compile(r'[-0-9.e+]+').search(text, vals + len('values ("'))
new = '%.6g' % (float(m.group(0)) * 1.001)
open(sys.argv[2], 'w').write(text[:m.start()] + new + text[m.end():])
print('damage: wcl__buf_1 ss fall_transition (0,0): %s -> %s' % (m.group(0), new))
PY
expect_pass "wcl__buf_1__ss.lib against itself" "$char" --compare "$orig" "$orig"
expect_caught "edited fall_transition" "difference" "$char" --compare "$orig" "$dmg"
exit $verdicts
