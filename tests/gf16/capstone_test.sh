#!/usr/bin/env bash
# make capstone on the reference: PASS with score 1.00 (its routed core is lab.txt's
# reference_core_um2), zero errors in both DRC decks, LVS match, no mismatch in Icarus or in
# the extracted simulation (its random pairs from seed 1, given here), and the final GDS and
# picture in BUILD/capstone.
#   capstone_test.sh SRC BUILD
set -uo pipefail
src=$1; build=$2
rc=0
WCL_SIM_SEED=1 bash "$src/flow/run_capstone.sh" "$build" || rc=$?
s=$build/capstone/capstone.txt
status=0
want() { grep -qE "$1" "$s" && echo "ok: $2" || { echo "FAIL: $2"; status=1; }; }
want "^result *: PASS score 1\.00 " "PASS with score 1.00 (else: the reference's routed core moved; lab.txt's reference_core_um2 must be re-measured)"
want "^Magic DRC *: 0 errors" "Magic DRC 0"
want "^KLayout DRC *: 0 errors" "KLayout DRC 0"
want "^LVS *: match" "LVS match"
want "^function *: pass - all 256 operand pairs" "function in Icarus"
want "^extracted sim : pass - mismatches 0 of 1[4-9] \(seed 1;" "extracted simulation, >= 14 pairs, seed 1"
for f in wcl_gf16.gds wcl_gf16.png report.md; do
  [ -s "$build/capstone/$f" ] && echo "ok: $f" || { echo "FAIL: no $build/capstone/$f"; status=1; }
done
[ $rc = 0 ] && echo "ok: run_capstone.sh exit 0" || { echo "FAIL: run_capstone.sh exit $rc"; status=1; }
exit $status
