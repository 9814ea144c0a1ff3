#!/usr/bin/env bash
# The sign-off table of every catalog cell, from the verdicts the checks recorded.
#   signoff_table.sh BUILD  -> stdout and BUILD/reports/signoff.md; exit 1 if any cell fails
set -euo pipefail
b=$1; r=$b/results; out=$b/reports/signoff.md
[ -s "$b/cells/manifest.tsv" ] || { echo "signoff_table: no $b/cells/manifest.tsv (run the cells fixture first)"; exit 1; }
mkdir -p "$b/reports"
verdict() {  # KIND NAME -> "clean (0)" / "FAIL ..." / "not run"
  local f=$r/$1/$2.txt
  [ -f "$f" ] || { echo "not run"; return; }
  local rc rest; read -r rc rest < "$f"
  case "$1" in
    lvs) [ "$rc" = 0 ] && echo "match" || echo "FAIL";;
    *) local n; n=$(echo "$rest" | awk '{print $NF}')
       [ "$rc" = 0 ] && echo "clean ($n)" || echo "FAIL ($n)";;
  esac
}
bad=0
{
  echo "| cell | kind | sites | Magic DRC (between taps) | KLayout DRC (between taps) | LVS |"
  echo "|---|---|---|---|---|---|"
  tail -n +2 "$b/cells/manifest.tsv" | while IFS=$'\t' read -r top kind sites width dut; do
    case "$kind" in context|array|lvs_bench) continue;; esac
    echo "| $top | $kind | $sites | $(verdict drc_magic "$top") | $(verdict drc_klayout "$top") | $(verdict lvs "$top") |"
  done
  echo "| abut_array | array | $(awk -F'\t' '$1=="abut_array"{print $3}' "$b/cells/manifest.tsv") x 4 rows | $(verdict drc_magic abut_array) | $(verdict drc_klayout abut_array) | - |"
} > "$out"
cat "$out"
! grep -qE "FAIL|not run" "$out"
