#!/usr/bin/env bash
# The reference multiplier netlist (gen_gf16.py) passes the lab-7 static and function checks,
# with the depth, latency and gate counts the lab page states, and so does a second correct
# netlist (neutral_15xor.v); in the same run each reject of
# the lab's rejects.txt (made by make_rejects.py) fails, at the check named for it and no earlier.
#   netlist_test.sh SRC WORK
set -euo pipefail
src=$1; work=$2
rm -rf "$work"; mkdir -p "$work/rejects"
spec=$src/tests/cases/lab7_gf16
python3 "$src/flow/designs/wcl_gf16/gen_gf16.py" "$work/wcl_gf16.v"
python3 "$src/tests/gf16/make_rejects.py" "$work/wcl_gf16.v" "$work/rejects"
status=0
# check NETLIST WORK: check_netlist.sh's output in $out, its exit status in $rc.
check() { rc=0; out=$(bash "$src/flow/checks/check_netlist.sh" "$src" "$spec" "$1" "$2") || rc=$?; }
check "$work/wcl_gf16.v" "$work/reference"
echo "$out"
want="PIPELINE depth=4 latency_cycles=1 gates=wcl__wcs_and2_1:16,wcl__wcs_buf_1:5,wcl__wcs_xor2_1:16"
if [ $rc = 0 ] && grep -qx "$want" <<< "$out" && grep -q "CHECK function pass" <<< "$out"; then
  echo "PASS reference"
else
  echo "FAIL reference (exit $rc; wanted: $want)"; status=1
fi
# A different correct netlist (15 XORs) passes as well.
check "$spec/neutral_15xor.v" "$work/neutral"
if [ $rc = 0 ] && grep -q "gates=wcl__wcs_and2_1:16,wcl__wcs_buf_1:6,wcl__wcs_xor2_1:15" <<< "$out" \
   && grep -q "CHECK function pass" <<< "$out"; then echo "PASS neutral_15xor"
else echo "FAIL neutral_15xor (exit $rc)"; echo "$out"; status=1; fi
n=0
while read -r copy at; do
  n=$((n + 1))
  check "$work/rejects/$copy.v" "$work/$copy"
  first_fail=$(awk '$1 == "CHECK" && $3 == "fail:" {print $2; exit}' <<< "$out")
  if [ $rc = 1 ] && [ "$first_fail" = "$at" ]; then
    echo "CAUGHT $copy: $(grep "fail:" <<< "$out")"
  else
    echo "MISSED $copy: exit $rc, first failing check '${first_fail}' (wanted $at)"; echo "$out"; status=1
  fi
done < <(sed -e '/^#/d' -e '/^ *$/d' -e 's/|//g' "$spec/rejects.txt")
[ $n -gt 0 ] || { echo "FAIL no reject in $spec/rejects.txt"; status=1; }
exit $status
