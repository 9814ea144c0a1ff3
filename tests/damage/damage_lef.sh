#!/usr/bin/env bash
# A LEF whose pin A of wcl__inv_1 is moved 0.5 um off its shape must fail the LEF-vs-layout
# check; the untouched LEF must pass it, in the same run.
set -euo pipefail
src=$1; cells=$2; work=$3; . "$src/tests/damage/lib.sh"
mkdir -p "$work"
# Shift the first RECT after "PIN A" inside MACRO wcl__inv_1 by +0.5 um in x.
awk '/^MACRO wcl__inv_1$/{m=1} /^END wcl__inv_1$/{m=0} m && /^  PIN A$/{p=1}
     p && /^ *RECT / && !done {$2=$2+0.5; $4=$4+0.5; done=1; p=0; print "        " $0; next} {print}' \
  "$cells/lef/wcl.lef" > "$work/moved_pin.lef"
echo "damage: $(diff "$cells/lef/wcl.lef" "$work/moved_pin.lef" | grep '^>' | head -1)"
expect_pass "wcl.lef against the layout" klayout -b -r "$src/checks/lef_check.py" -rd lef="$cells/lef/wcl.lef" -rd gds="$cells/gds/wcl.gds"
expect_caught "moved_pin.lef against the layout" "wcl__inv_1: BAD: pin A" \
  klayout -b -r "$src/checks/lef_check.py" -rd lef="$work/moved_pin.lef" -rd gds="$cells/gds/wcl.gds"
exit $verdicts
