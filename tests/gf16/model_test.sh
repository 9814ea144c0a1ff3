#!/usr/bin/env bash
# The GF(2^4) model (flow/designs/wcl_gf16/gf16_mul.v) against the test's own shift-and-reduce
# reference on all 256 operand pairs; and, in the same run, a damaged copy (c[0] given the
# extra term d[6], a wrong reduction of x^6) that the same bench must reject.
#   model_test.sh SRC WORK
set -uo pipefail
src=$1; work=$2
mkdir -p "$work"; cd "$work" || exit 2
model=$src/flow/designs/wcl_gf16/gf16_mul.v
run() {  # run MODEL -> prints the bench's verdict line
  iverilog -g2012 -o bench "$src/tests/gf16/model_exhaustive.v" "$1" || { echo "compile failed: $1"; return 2; }
  vvp -n bench | grep "^GF16_MODEL\|^mismatch"
}
orig=$(run "$model"); echo "original: $orig"
sed 's/assign c\[0\] = d\[0\] ^ d\[4\];/assign c[0] = d[0] ^ d[4] ^ d[6];/' "$model" > damaged_gf16_mul.v
cmp -s "$model" damaged_gf16_mul.v && { echo "damage: the model's c[0] line was not found"; exit 1; }
dmg=$(run damaged_gf16_mul.v); echo "damaged : $dmg"
status=0
echo "$orig" | grep -q "GF16_MODEL mismatches 0 of 256" && echo "PASS model" || { echo "FAIL model"; status=1; }
echo "$dmg" | grep -qE "GF16_MODEL mismatches [1-9][0-9]* of 256" && echo "CAUGHT damaged model" || { echo "MISSED damaged model"; status=1; }
exit $status
