#!/usr/bin/env bash
# A copy of the inverter without the only contact of its gate must fail LVS against the
# inverter's schematic; the untouched inverter must match.
set -euo pipefail
src=$1; dmg=$2; . "$src/tests/damage/lib.sh"
grep dmg_contact_inv "$dmg/mutants.tsv" | cut -f3 | sed 's/^/damage: /'
cdl=$src/cells/wcl__inv_1/wcl__inv_1.cdl
expect_pass "wcl__inv_1 LVS" bash "$src/checks/lvs.sh" wcl__inv_1 "$dmg/mag" "$cdl" "$dmg/lvs/orig"
expect_caught "dmg_contact_inv LVS" "MISMATCH" \
  bash "$src/checks/lvs.sh" dmg_contact_inv "$dmg/mag" "$cdl" "$dmg/lvs/contact" wcl__inv_1
exit $verdicts
