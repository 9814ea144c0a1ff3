#!/usr/bin/env bash
# The two-folder comparison must be able to fail: with Magic run in the caller's folder and
# environment (the damaged copy of magic_sealed.sh) the R+C netlists of the same layouts must
# differ between the two folders; with the real magic_sealed.sh they must not.
#   damage_unsealed.sh SRC CELLS WORK EXTRACT_BIN
set -euo pipefail
src=$1; cells=$2; work=$3; bin=$4; . "$src/tests/damage/lib.sh"
picked=(wcl__inv_1 wcl__wcs_buf_1 wcl__wcs_and2_1)
echo "damage: Magic unsealed (caller's folder and environment) for ${picked[*]}"
expect_pass "sealed extraction in two folders" \
  bash "$src/tests/repro/extract_two_clones.sh" "$src" "$cells" "$work/orig" "$bin" "${picked[@]}"
expect_caught "unsealed extraction in two folders" "DIFFERENT" \
  bash "$src/tests/repro/extract_two_clones.sh" "$src" "$cells" "$work/unsealed" "$bin" --unsealed "${picked[@]}"
exit $verdicts
