#!/usr/bin/env bash
# The extracted simulation must see a miswired block: the capstone's extraction with the two
# rails of c[1] exchanged at the block's ports (as if the router had crossed them) is simulated
# on the four corner-case pairs and must report mismatches (exit 1, not the 2 of a failed run).
# The undamaged extraction passed in capstone.reference (this test's fixture), in the same run.
#   extracted_sim_damage.sh SRC BUILD WORK
set -euo pipefail
src=$1; build=$2; work=$3
rcx=$build/capstone/sim/wcl_gf16_rcx.spice
[ -s "$rcx" ] || { echo "no $rcx: run capstone.reference (make capstone) first"; exit 1; }
rm -rf "$work"; mkdir -p "$work"
# Inside the top cell (below its port list) the two port nodes swap names, so port c[1] now
# reaches the wire to the gate's OUT_B and port c_b[1] the one to its OUT.
awk '/^\.subckt wcl_gf16 /{top=1; head=1; print; next}
     top && head && /^\+/ {print; next}
     {head=0} top && /^\.ends/ {top=0}
     top { for (i = 1; i <= NF; i++) if ($i == "c[1]") $i = "c_b[1]"; else if ($i == "c_b[1]") $i = "c[1]" } {print}' \
  "$rcx" > "$work/damaged_rcx.spice"
if cmp -s "$rcx" "$work/damaged_rcx.spice"; then echo "damage: no c[1] / c_b[1] net inside the top cell"; exit 1; fi
# No random pairs (--random 0); the seed is given all the same, as every test gives its seeds.
rc=0
(cd "$src/flow/checks" && python3 extracted_sim.py --spec "$src/tests/cases/lab7_gf16/lab.txt" --src "$src" \
  --netlist "$work/damaged_rcx.spice" --depth 4 --random 0 --seed 1 --work "$work/run") > "$work/extracted_sim.txt" 2>&1 || rc=$?
out=$(tail -n 1 "$work/extracted_sim.txt")
echo "$out (exit $rc)"
if [ $rc = 1 ] && [[ $out =~ ^EXTRACTED_SIM\ mismatches\ [1-9][0-9]*\ of\ 4\  ]]; then echo "CAUGHT c[1] rails exchanged"
else echo "MISSED c[1] rails exchanged"; cat "$work/extracted_sim.txt"; exit 1; fi
