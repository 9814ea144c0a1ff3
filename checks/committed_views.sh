#!/usr/bin/env bash
# Committed views must equal the ones regenerated from source.
#   committed_views.sh REPO GENERATED_DIR EXT   (e.g. lef: cells/<c>/<c>.lef vs GENERATED_DIR/<c>.lef)
# LEF is written in whole nanometres by the same code, so the comparison is exact.
set -euo pipefail
repo=$1; gen=$2; ext=$3
fail=0; n=0
for d in "$repo"/cells/wcl__*/; do
  c=$(basename "$d"); committed="$d$c.$ext"; fresh="$gen/$c.$ext"
  [ -f "$fresh" ] || { echo "MISSING generated $fresh"; fail=1; continue; }
  [ -f "$committed" ] || { echo "MISSING committed $committed (copy it from $fresh)"; fail=1; continue; }
  n=$((n+1))
  if ! cmp -s "$committed" "$fresh"; then
    # diff's exit 1 is known here; its first lines are shown, the verdict is fail=1.
    echo "DIFFERS $committed vs $fresh:"; { diff "$committed" "$fresh" || :; } | sed -n 1,10p; fail=1
  fi
done
[ $n -gt 0 ] || { echo "COMMITTED_VIEWS $ext: no cell compared"; exit 1; }
echo "COMMITTED_VIEWS $ext: $n compared, $([ $fail = 0 ] && echo all equal || echo DIFFERENT)"
exit $fail
