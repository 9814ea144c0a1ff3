#!/usr/bin/env bash
# A tap without its n+ tap contacts leaves the inverter's nwell floating: its LVS bench must
# fail, while the bench with the untouched tap matches.
set -euo pipefail
src=$1; dmg=$2; . "$src/tests/damage/lib.sh"
grep dmg_tap "$dmg/mutants.tsv" | cut -f3 | sed 's/^/damage: /'
mkdir -p "$dmg/lvs"
cat "$src"/cells/*/*.cdl "$src/tests/cases/lvs_bench/lvsb_wcl__tap_1.cdl" > "$dmg/lvs/tap_bench.cdl"
expect_pass "lvsb_wcl__tap_1 LVS" \
  bash "$src/checks/lvs.sh" lvsb_wcl__tap_1 "$dmg/mag" "$dmg/lvs/tap_bench.cdl" "$dmg/lvs/tap_orig"
expect_caught "lvsb_dmg_tap LVS" "MISMATCH" \
  bash "$src/checks/lvs.sh" lvsb_dmg_tap "$dmg/mag" "$dmg/lvs/tap_bench.cdl" "$dmg/lvs/tap_dmg" lvsb_wcl__tap_1
exit $verdicts
