#!/usr/bin/env bash
# Bad candidates for lab 1: each must fail the named check, with the grader exiting 1, and a
# second grading of the same file must get a new report folder (nothing overwritten).
set -uo pipefail
grade=$1; src=$2; work=$3
here=$(dirname "$(realpath "$0")")
mkdir -p "$work"; rm -f "$work"/*.mag "$work"/*.cpp
rc=0; "$grade" --lab 1 --candidate reference --corners tt > "$work/reference.txt" 2>&1 || rc=$?
ref=$(sed -n 's/^report: \(.*\)\/report\.md$/\1/p' "$work/reference.txt")
[ $rc = 0 ] && [ -f "$ref/mag/wcl__wcs_buf_1.mag" ] || { echo "could not get the reference layout (grade exit $rc)"; exit 1; }
good="$ref/mag/wcl__wcs_buf_1.mag"
head -n 40 "$good" > "$work/truncated.mag"
printf 'magic\ntech sky130A\nmagscale 1 2\n<< locali >>\nrect 0 0 x 10\n<< end >>\n' > "$work/garbled.mag"
awk '/ PC$/ {skip=1; next} skip && /^port/ {skip=0; next} {skip=0; print}' "$good" > "$work/no_pc_pin.mag"
sed 's/^<< scpmos >>$/<< pfet >>/' "$good" > "$work/unknown_device.mag"
printf '#include "core/cell.hpp"\nvoid draw_candidate(wcl::Cell& c) { c.add(; }\n' > "$work/broken_gen.cpp"
fail=0
run() { bash "$here/grade_expect.sh" "$grade" 1 wcs_buf "$@" || fail=1; }
run "$work/truncated.mag" -- --fail --check "read layout=fail"
run "$work/garbled.mag" -- --fail --check "read layout=fail"
run "$work/no_pc_pin.mag" -- --fail --check "template=fail"
run "$work/unknown_device.mag" -- --fail --check "template=fail"
run "$work/broken_gen.cpp" -- --fail --check "read layout=fail"
run "$work/missing.mag" -- --fail --check "read layout=fail"
# Two gradings of one file: two report folders, the first still in place; each a failed grade
# (exit 1), as the truncated layout is.
ra=0; "$grade" --lab 1 --candidate "$work/truncated.mag" > "$work/twice_a.txt" 2>&1 || ra=$?
rb=0; "$grade" --lab 1 --candidate "$work/truncated.mag" > "$work/twice_b.txt" 2>&1 || rb=$?
a=$(sed -n 's/^report: //p' "$work/twice_a.txt"); b=$(sed -n 's/^report: //p' "$work/twice_b.txt")
if [ $ra = 1 ] && [ $rb = 1 ] && [ -n "$a" ] && [ -f "$a" ] && [ -f "$b" ] && [ "$a" != "$b" ]; then echo "ok    two gradings, two reports: $a, $b"
else echo "WRONG reports overwritten or missing, or not a failed grade (exit $ra, $rb): '$a' '$b'"; fail=1; fi
exit $fail
