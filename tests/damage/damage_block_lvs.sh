#!/usr/bin/env bash
# The routed blocks' LVS (flow/run_block.sh through checks/netgen_lvs.sh) fails on a property
# error in a hierarchical report, where netgen still ends with "Circuits match uniquely": the
# capstone's own extraction and schematic match; the same schematic with its first l=0.15 (a
# WCS-QuAL cell's P1 in the cells' CDL) made 0.18 is caught, naming the device and both values.
#   damage_block_lvs.sh SRC BUILD WORK   (BUILD/capstone from capstone.reference)
set -u
src=$1; build=$2; work=$3; . "$src/tests/damage/lib.sh"
chk=$build/capstone/checks
mkdir -p "$work"
awk '/l=0\.15/ && !done { sub(/l=0\.15/, "l=0.18"); done = 1 } { print }' "$chk/wcl_gf16_schem.spice" > "$work/schem_l018.spice"
echo "damage: $(diff "$chk/wcl_gf16_schem.spice" "$work/schem_l018.spice" | grep '^>' | sed 's/^> //')"
lvs() { bash "$src/checks/netgen_lvs.sh" "$chk/wcl_gf16_lvs.spice" wcl_gf16 "$1" wcl_gf16 "$work/$2"; }
expect_pass "wcl_gf16 LVS" lvs "$chk/wcl_gf16_schem.spice" orig
expect_caught "wcl_gf16 LVS against a schematic with one L = 0.18" \
  "property error: .* l 0\.15 in the layout, 0\.18 in the schematic" lvs "$work/schem_l018.spice" l018
exit $verdicts
