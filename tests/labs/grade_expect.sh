#!/usr/bin/env bash
# Grades one candidate and asserts the report.   grade_expect.sh GRADE LAB GATE CANDIDATE -- CHECK_REPORT_ARGS...
# The grader must exit 1 for a failing candidate and 0 for a passing one, and write its report.
set -uo pipefail
grade=$1; lab=$2; gate=$3; cand=$4; shift 5
here=$(dirname "$(realpath "$0")")
# The grader takes a .mag only under the spec's cell name (Magic names a cell by its file);
# damaged copies carry their own names, so they are graded from a copy named as a learner must.
cell=$(awk '$1 == "cell" {print $2}' "$here/../cases/lab${lab}_${gate}/spec.txt")
if [[ $cand == *.mag && -f $cand && $(basename "$cand" .mag) != "$cell" ]]; then
  tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
  dir=$tmp/$(basename "$cand" .mag); mkdir "$dir"  # the folder keeps the copy's own name in the report
  cp "$cand" "$dir/$cell.mag"; echo "graded as $cell.mag: $cand"; cand=$dir/$cell.mag
fi
out=$("$grade" --lab "$lab" --gate "$gate" --candidate "$cand" 2>&1); rc=$?
report=$(printf '%s\n' "$out" | sed -n 's/^report: \(.*\)\.md$/\1.json/p')
if [ -z "$report" ] || [ ! -f "$report" ]; then
  echo "no report written (grade exit $rc):"; printf '%s\n' "$out" | tail -20; exit 1
fi
echo "report: $report (grade exit $rc)"
python3 "$here/check_report.py" "$report" "$@"; verdict=$?
case " $* " in
  *" --pass "*) [ $rc -eq 0 ] || { echo "WRONG grade exit $rc for a passing candidate"; verdict=1; } ;;
  *" --fail "*) [ $rc -eq 1 ] || { echo "WRONG grade exit $rc for a failing candidate (wanted 1)"; verdict=1; } ;;
esac
exit $verdict
