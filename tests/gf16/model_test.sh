#!/usr/bin/env bash
# The GF(2^4) model (flow/designs/wcl_gf16/gf16_mul.v) against the test's own shift-and-reduce
# reference on all 256 operand pairs; and, in the same run, a damaged copy (c[0] given the
# extra term d[6], a wrong reduction of x^6) that the same bench must reject. The bench must
# compile and run to its end (exit 0) both times: only its count of mismatches tells them apart.
#   model_test.sh SRC WORK
set -euo pipefail
src=$1; work=$2
mkdir -p "$work"; cd "$work"
model=$src/flow/designs/wcl_gf16/gf16_mul.v
run() {  # run MODEL -> prints the bench's verdict lines; returns Icarus' status
  rm -f bench
  iverilog -g2012 -o bench "$src/tests/gf16/model_exhaustive.v" "$1" || { echo "compile failed: $1"; return 2; }
  local out rc=0; out=$(vvp -n bench) || rc=$?
  sed -n '/^GF16_MODEL\|^mismatch/p' <<< "$out"
  return $rc
}
orc=0; orig=$(run "$model") || orc=$?; echo "original (exit $orc): $orig"
sed 's/assign c\[0\] = d\[0\] ^ d\[4\];/assign c[0] = d[0] ^ d[4] ^ d[6];/' "$model" > damaged_gf16_mul.v
if cmp -s "$model" damaged_gf16_mul.v; then echo "damage: the model's c[0] line was not found"; exit 1; fi
drc=0; dmg=$(run damaged_gf16_mul.v) || drc=$?; echo "damaged (exit $drc): $dmg"
status=0
if [ $orc = 0 ] && grep -q "GF16_MODEL mismatches 0 of 256" <<< "$orig"; then echo "PASS model"; else echo "FAIL model"; status=1; fi
if [ $drc = 0 ] && grep -qE "GF16_MODEL mismatches [1-9][0-9]* of 256" <<< "$dmg"; then echo "CAUGHT damaged model"
else echo "MISSED damaged model"; status=1; fi
exit $status
