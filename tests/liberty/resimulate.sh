#!/usr/bin/env bash
# `characterize --verify` on every committed tt Liberty file that holds a timing arc: one
# random arc and table point each, within 10 % of a fresh simulation. The choice comes from
# SEED (default 1; the n-th file uses SEED + n), printed so that a run can be repeated; give
# another SEED to visit other arcs.
#   resimulate.sh CHARACTERIZE SRC CELLS WORKDIR [SEED]
set -euo pipefail
char=$1; src=$2; cells=$3; work=$4; seed=${5:-1}
[[ $seed =~ ^[0-9]+$ ]] || { echo "resimulate: SEED must be a whole number, got '$seed'"; exit 2; }
echo "resimulate: seed $seed (the n-th file uses seed + n)"
fail=0; n=0
for lib in "$src"/cells/*/*__tt.lib; do
  if ! grep -q "timing ()" "$lib"; then echo "resimulate: $(basename "$lib"): no timing arc, nothing to re-simulate"; continue; fi
  "$char" --verify "$lib" --cells "$cells" --work "$work/$(basename "$lib" .lib)" --seed $((seed + n)) || fail=1
  n=$((n + 1))
done
[ $n -gt 0 ] || { echo "resimulate: no committed tt Liberty file with a timing arc"; fail=1; }
if [ $fail -eq 0 ]; then echo "resimulate: PASS ($n files)"; else echo "resimulate: FAILED"; fi
exit $fail
