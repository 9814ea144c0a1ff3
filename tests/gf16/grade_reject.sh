#!/usr/bin/env bash
# One lab-7 reject through the grader (as `make grade LAB=7 CANDIDATE=<copy>.v`): it must fail,
# at CHECK (the checks before it passing), with no score, before any place and route.
#   grade_reject.sh SRC BUILD COPY CHECK WORK
set -uo pipefail
src=$1; build=$2; copy=$3; check=$4; work=$5
rm -rf "$work"; mkdir -p "$work"
python3 "$src/flow/designs/wcl_gf16/gen_gf16.py" "$work/reference.v" > /dev/null || exit 1
python3 "$src/tests/gf16/make_rejects.py" "$work/reference.v" "$work" > /dev/null || exit 1
bash "$src/tools/grade_netlist.sh" --lab 7 --candidate "$work/$copy.v" --build "$build" --out "$work/grade" > "$work/grade.txt" 2>&1
rc=$?
cat "$work/grade.txt"
first=$(awk '$1 == "CHECK" && $3 == "fail:" {print $2; exit}' "$work/grade/checks.txt")
fails=$(grep -c "^CHECK .* fail:" "$work/grade/checks.txt")
if [ $rc = 1 ] && [ "$first" = "$check" ] && [ "$fails" = 1 ] && grep -q "^score: no score" "$work/grade/report.md" \
   && [ ! -e "$work/grade/work" ]; then
  echo "CAUGHT $copy: $(grep "^CHECK $check fail" "$work/grade/checks.txt")"
else
  echo "MISSED $copy: exit $rc, first failing check '$first' (wanted $check), routed: $([ -e "$work/grade/work" ] && echo yes || echo no)"
  exit 1
fi
