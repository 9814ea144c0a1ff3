#!/usr/bin/env bash
# netgen merges parallel fets; checks/netgen_setup.tcl makes it count them. Against four parallel
# minimum nfets (tests/cases/lvs_count/parallel_count.cdl, the schematic "four"): the same four,
# listed in another order and with drain and source swapped, match; three of the same size fail
# on M (3 against 4), and so do three at W = 0.56 um, whose widths add up to the schematic's
# 1.68 um (the kit's setup alone sums W and matches that one).
set -u
src=$1; work=$2; . "$src/tests/damage/lib.sh"
f=$src/tests/cases/lvs_count/parallel_count.cdl
lvs() { bash "$src/checks/netgen_lvs.sh" "$f" "$1" "$f" four "$work/$1"; }
expect_pass "four parallel nfets" lvs four_again
expect_caught "three parallel nfets" "M \(the number of parallel devices merged\) 3 in the layout, 4 in the schematic" lvs three
expect_caught "three wider parallel nfets, same total W" "M \(the number of parallel devices merged\) 3 in the layout, 4 in the schematic" \
  lvs three_wide
exit $verdicts
