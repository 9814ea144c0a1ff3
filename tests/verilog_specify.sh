#!/usr/bin/env bash
# Every cell model's specify block is what its tt Liberty says (the same arcs and numbers).
#   verilog_specify.sh CHARACTERIZE SRC
set -euo pipefail
char=$1; src=$2; fail=0; n=0
for v in "$src"/cells/*/wcl__*.v; do
  case "$v" in *.bb.v) continue;; esac
  grep -q "WCL-SPECIFY-BEGIN" "$v" || continue
  c=$(basename "$v" .v); lib="$src/cells/$c/${c}__tt.lib"
  [ -f "$lib" ] || { echo "FAIL $v has a specify block but no $lib"; fail=1; continue; }
  "$char" --specify "$lib" --verilog "$v" --check || fail=1
  n=$((n+1))
done
echo "verilog_specify: $n models checked"
[ $n -gt 0 ] || { echo "verilog_specify: no model with a specify block"; exit 1; }
exit $fail
