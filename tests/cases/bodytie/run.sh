#!/usr/bin/env bash
# The body-tie study of tech/TEMPLATE.md ("Body tie of the latch pfets"), from the repository
# root after `make bin`: the lab-1 schematic with the latch pfets' body on VPB and on PC, tt and
# ss, and the PC-well candidate graded against a spec copy whose CDL has that body. Writes
# under build/bodytie/ and prints each result.
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd); b=$root/build; out=$b/bodytie; here=$root/tests/cases/bodytie
[ -x "$b/bin/adiabatic_bench" ] && [ -x "$b/bin/grade" ] || { echo "bodytie: run 'make bin' first" >&2; exit 2; }
mkdir -p "$out"
echo "== schematic, 10 MHz, 10 fF per rail"
for tie in vpb pc; do
  cdl=$root/tests/cases/lab1_wcs_buf/wcl__wcs_buf_1.cdl; [ $tie = pc ] && cdl=$here/wcl__wcs_buf_1_pcbody.cdl
  for c in tt ss; do
    "$b/bin/adiabatic_bench" --netlist "$cdl" --subckt wcl__wcs_buf_1 --in A:A_B --out OUT:OUT_B --pc PC \
      --dc VPWR=1.8 --dc VGND=0 --dc VPB=1.8 --dc VNB=0 --corner $c --freq 10e6 --load 10e-15 \
      --work "$out/sch_${tie}_$c" > "$out/sch_${tie}_$c.txt"
    echo "body $tie, $c: $(grep '^transitions' "$out/sch_${tie}_$c.txt")"
  done
done
echo "== PC-well candidate against the lab-1 spec with the PC body"
spec=$out/repo_pc
rm -rf "$spec"; mkdir -p "$spec/tests/cases"
for d in "$root"/*/; do [ "$(basename "$d")" = build ] || [ "$(basename "$d")" = tests ] || cp -r "$d" "$spec/"; done
cp -r "$root/tests/cases/lab1_wcs_buf" "$spec/tests/cases/"
cp "$here/wcl__wcs_buf_1_pcbody.cdl" "$spec/tests/cases/lab1_wcs_buf/wcl__wcs_buf_1.cdl"
# The grade is this study's result, PASS or FAIL (exit 0 or 1); any other exit is an error.
rc=0; "$b/bin/grade" --lab 1 --candidate "$here/wcs_buf_pcwell.cpp" --repo "$spec" --build "$b" > "$out/grade.txt" || rc=$?
[ $rc -le 1 ] || { cat "$out/grade.txt"; echo "bodytie: grade failed to run (exit $rc)" >&2; exit 2; }
echo "grade exit $rc"
grep -E "^(PASS|FAIL)|energy and NED|Magic DRC|KLayout DRC|LVS" "$out/grade.txt" | cut -c1-200
