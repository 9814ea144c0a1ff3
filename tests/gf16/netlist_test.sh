#!/usr/bin/env bash
# The reference multiplier netlist (gen_gf16.py) passes the lab-7 static and function checks,
# with the depth, latency and gate counts the lab page states, and so does a second correct
# netlist (neutral_15xor.v); in the same run each reject of
# the lab's rejects.txt (made by make_rejects.py) fails, at the check named for it and no earlier.
#   netlist_test.sh SRC WORK
set -uo pipefail
src=$1; work=$2
rm -rf "$work"; mkdir -p "$work/rejects"
spec=$src/tests/cases/lab7_gf16
python3 "$src/flow/designs/wcl_gf16/gen_gf16.py" "$work/wcl_gf16.v" || exit 1
python3 "$src/tests/gf16/make_rejects.py" "$work/wcl_gf16.v" "$work/rejects" || exit 1
status=0
out=$(bash "$src/flow/checks/check_netlist.sh" "$src" "$spec" "$work/wcl_gf16.v" "$work/reference"); rc=$?
echo "$out"
want="PIPELINE depth=4 latency_cycles=1 gates=wcl__wcs_and2_1:16,wcl__wcs_buf_1:5,wcl__wcs_xor2_1:16"
if [ $rc = 0 ] && echo "$out" | grep -qx "$want" && echo "$out" | grep -q "CHECK function pass"; then
  echo "PASS reference"
else
  echo "FAIL reference (exit $rc; wanted: $want)"; status=1
fi
# A different correct netlist (15 XORs) passes as well.
out=$(bash "$src/flow/checks/check_netlist.sh" "$src" "$spec" "$spec/neutral_15xor.v" "$work/neutral"); rc=$?
if [ $rc = 0 ] && echo "$out" | grep -q "gates=wcl__wcs_and2_1:16,wcl__wcs_buf_1:6,wcl__wcs_xor2_1:15" \
   && echo "$out" | grep -q "CHECK function pass"; then echo "PASS neutral_15xor"
else echo "FAIL neutral_15xor (exit $rc)"; echo "$out"; status=1; fi
grep -v "^#" "$spec/rejects.txt" | tr -d '|' | while read -r copy check; do
  set -- "$copy" "$check"
  out=$(bash "$src/flow/checks/check_netlist.sh" "$src" "$spec" "$work/rejects/$1.v" "$work/$1"); rc=$?
  first_fail=$(echo "$out" | awk '$1 == "CHECK" && $3 == "fail:" {print $2; exit}')
  if [ $rc = 1 ] && [ "$first_fail" = "$2" ]; then
    echo "CAUGHT $1: $(echo "$out" | grep "fail:")"
  else
    echo "MISSED $1: exit $rc, first failing check '${first_fail}' (wanted $2)"; echo "$out"; exit 1
  fi
done || status=1
exit $status
