#!/usr/bin/env bash
# A copy of the inverter with one li1 gap cut to 0.10 um (li.3 asks 0.17) must fail both
# DRCs; the untouched inverter, between the same taps, must pass both.
set -euo pipefail
src=$1; dmg=$2; . "$src/tests/damage/lib.sh"
grep dmg_space_inv "$dmg/mutants.tsv" | cut -f3 | sed 's/^/damage: /'
for c in ctx_wcl__inv_1 ctx_dmg_space_inv; do
  run_magic=(bash "$src/checks/magic_drc.sh" "$c" "$dmg/mag" "$dmg/logs/$c.magic.log")
  run_klayout=(bash "$src/checks/klayout_drc.sh" "$dmg/gds/$c.gds" "$dmg/logs/$c.lyrdb")
  mkdir -p "$dmg/logs"
  if [ "$c" = ctx_wcl__inv_1 ]; then
    expect_pass "$c Magic DRC" "${run_magic[@]}"
    expect_pass "$c KLayout DRC" "${run_klayout[@]}"
  else
    expect_caught "$c Magic DRC" "li\.3" "${run_magic[@]}"
    expect_caught "$c KLayout DRC" "li\.3" "${run_klayout[@]}"
  fi
done
exit $verdicts
