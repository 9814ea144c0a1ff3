#!/usr/bin/env bash
# LVS fails on what netgen reports beside "Circuits match uniquely" (checks/lvs_report.sh), on
# the lab references' damaged copies (tests/damage/lab_lvs_mutants.cpp, lab6_mutants.cpp): one
# nfet gate at L = 0.18 um where the schematic has 0.15 (labs 4, 5 and 6), lab 6 with three of
# its four parallel D2 nfets, and lab 6 with PC shorted to VPWR. Each reference (L = 0.15, four
# D2, no short) matches its spec's schematic in the same run.
#   damage_lvs_props.sh SRC DAMAGE CELLS
set -u
src=$1; dmg=$2; cells=$3; . "$src/tests/damage/lib.sh"
lvs() {  # lvs SPEC LAYOUT_DIR CELL
  local cdl; cdl=$(ls "$src/tests/cases/$1"/*.cdl)
  bash "$src/checks/lvs.sh" "$3" "$2" "$cdl" "$dmg/lvs_props/$3" "$(basename "$cdl" .cdl)"
}
long_l="property error: .* l 0\.18 in the layout, 0\.15 in the schematic"
for m in lab4_wcs_and:and lab4_wcs_or:or lab4_wcs_xor:xor lab5_ecrl_buf:ecrl lab5_2n2n2p_buf:2n2n2p lab6_adcl_nand2:; do
  spec=${m%%:*}; gate=${m#*:}; lab=${spec%%_*}
  mutant=dmg_${lab}${gate:+_$gate}_long_gate
  grep "^$mutant	" "$dmg/mutants.tsv" | cut -f3 | sed "s/^/damage: $mutant: /"
  ref=$(awk '$1 == "cell" {print $2}' "$src/tests/cases/$spec/spec.txt")
  expect_pass "$ref LVS (L = 0.15 um)" lvs "$spec" "$cells/mag" "$ref"
  expect_caught "$mutant LVS" "$long_l" lvs "$spec" "$dmg/$spec" "$mutant"
done
for m in dmg_lab6_three_d2 dmg_lab6_pc_vpwr; do
  grep "^$m	" "$dmg/mutants.tsv" | cut -f3 | sed "s/^/damage: $m: /"
done
expect_caught "dmg_lab6_three_d2 LVS" "M \(the number of parallel devices merged\) 3 in the layout, 4 in the schematic" \
  lvs lab6_adcl_nand2 "$dmg/lab6_adcl_nand2" dmg_lab6_three_d2
expect_caught "dmg_lab6_pc_vpwr LVS" "pin matching failed" lvs lab6_adcl_nand2 "$dmg/lab6_adcl_nand2" dmg_lab6_pc_vpwr
expect_caught "dmg_lab6_pc_vpwr LVS, the pin" "pin mismatch: layout \(no matching pin\), schematic VPWR" \
  lvs lab6_adcl_nand2 "$dmg/lab6_adcl_nand2" dmg_lab6_pc_vpwr
exit $verdicts
