#!/usr/bin/env bash
# Re-characterizes every conventional cell at tt and ss into WORKDIR and compares each
# committed cells/<cell>/<cell>__<corner>.lib with its regenerated copy: same groups,
# attributes and strings, every number within 1e-6 relative plus one unit in its 6th
# significant digit (the printing rounding). Any edited committed number beyond that fails.
#   regenerated_equal.sh CHARACTERIZE SRC CELLS WORKDIR
set -euo pipefail
char=$1; src=$2; cells=$3; work=$4
rm -rf "$work"; mkdir -p "$work"
"$char" --cells "$cells" --work "$work/run" --corner tt --corner ss --out "$work/lib" --cell-dirs || {
  echo "regenerated_equal: characterization failed"; exit 1; }
fail=0; n=0
for new in "$work"/lib/*/*.lib; do
  rel=${new#$work/lib/}
  old=$src/cells/$rel
  if [ ! -f "$old" ]; then echo "FAIL: cells/$rel is not committed"; fail=1; continue; fi
  rc=0; out=$("$char" --compare "$old" "$new" --rel 1e-6) || rc=$?
  tail -n 20 <<< "$out"
  [ $rc -eq 0 ] || { echo "FAIL: cells/$rel differs from its regenerated copy (compare exit $rc)"; fail=1; }
  n=$((n + 1))
done
for old in "$src"/cells/*/*__tt.lib "$src"/cells/*/*__ss.lib; do
  [ -f "$old" ] || continue
  rel=${old#$src/cells/}
  [ -f "$work/lib/$rel" ] || { echo "FAIL: cells/$rel has no regenerated counterpart"; fail=1; }
done
[ $n -gt 0 ] || { echo "FAIL: nothing compared"; fail=1; }
if [ $fail -eq 0 ]; then echo "regenerated_equal: $n files equal: PASS"; else echo "regenerated_equal: FAILED"; fi
exit $fail
