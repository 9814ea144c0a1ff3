#!/usr/bin/env bash
# The figures table and the release gate, on fixtures (tests/cases/figures/) and on the real
# list. Each check states what it expects; any miss fails the test.
#   figures_test.sh SRC BUILD WORK
set -u
src=$1; build=$2; work=$3
fx=$src/tests/cases/figures
fig="python3 $src/tests/figures/figures.py"
rm -rf "$work"; mkdir -p "$work"
fail=0
ok() { echo "PASS   $1"; }
bad() { echo "WRONG  $1"; fail=1; }
status_of() { awk -F'\t' -v id="$2" '$1 == id {print $2}' "$1/figures.tsv"; }

# 1. Each outcome is told apart; a failed run, a missing row, an 8-core run and a pending
#    figure are "not measured", never "met".
$fig --list "$fx/mixed_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_8core.tsv" --out "$work/mixed" > "$work/mixed.out"
for want in "met_row met" "unmet_row NOT MET" "failed_run not measured" "absent_row not measured" \
            "ci_8core not measured" "later not measured"; do
  id=${want%% *}; st=${want#* }
  got=$(status_of "$work/mixed" "$id")
  [ "$got" = "$st" ] && ok "$id is '$st'" || bad "$id is '$got', wanted '$st'"
done
grep -q "^Figures not yet met: 5 of 6" "$work/mixed.out" && ok "5 of 6 listed as not yet met" || bad "not-met count: $(grep '^Figures' "$work/mixed.out")"
$fig --list "$fx/mixed_list.tsv" --labs "$fx/labs.md" --require-met > /dev/null; rc=$?
[ $rc = 1 ] && ok "--require-met exits 1 on an unmet list" || bad "--require-met exit $rc on an unmet list"
$fig --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" --require-met > "$work/met.out"; rc=$?
[ $rc = 0 ] && ok "--require-met exits 0 when every row is met" || bad "--require-met exit $rc on a met list: $(tail -3 "$work/met.out")"
printf 'bad\trow\n' > "$work/broken.tsv"
$fig --list "$work/broken.tsv" > "$work/broken.out" 2>&1; rc=$?
[ $rc = 2 ] && grep -q "wanted 8" "$work/broken.out" && ok "a malformed list is refused (exit 2)" || bad "malformed list: exit $rc"

# 2. The real list: every row has a known source, and the release is refused while a row is
#    open, even after a run whose tests all passed.
$fig --list "$src/FIGURES.tsv" --labs "$fx/labs.md" > "$work/real.out"; rc=$?
[ $rc = 0 ] && ! grep -q "unknown source" "$work/real.out" && ok "FIGURES.tsv reads" || bad "FIGURES.tsv: exit $rc $(grep unknown "$work/real.out")"
rel="bash $src/tools/release.sh"
$rel 0.1.0 --build "$build" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" --ctest-log "$fx/ctest_passed.log" \
  --out "$work/release_real" > "$work/release_real.out" 2>&1; rc=$?
if [ $rc = 1 ] && grep -q "^Figures not yet met" "$work/release_real.out" && grep -q "ned_wcs_buf_tt" "$work/release_real.out" \
   && [ ! -e "$work/release_real/wcl-0.1.0.tar.gz" ]; then ok "release refused on the real list, list printed"
else bad "release on the real list: exit $rc"; head -5 "$work/release_real.out"; fi

# 3. A failed test run refuses the release even with every figure met.
$rel 0.1.0 --build "$build" --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_failed.log" --out "$work/release_failed" > "$work/release_failed.out" 2>&1; rc=$?
[ $rc = 1 ] && grep -q "1 tests failed" "$work/release_failed.out" && ok "release refused after a failed test" \
  || bad "release after a failed test: exit $rc"

# 4. A met list with a passed run builds the archive with every view of every cell.
$rel 0.1.0 --build "$build" --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_passed.log" --datasheets "$build/test_scratch/datasheets" --out "$work/release_met" \
  > "$work/release_met.out" 2>&1; rc=$?
arch=$work/release_met/wcl-0.1.0.tar.gz
if [ $rc = 0 ] && [ -f "$arch" ]; then
  n=$(ls -d "$src"/cells/wcl__*/ | wc -l)
  for ext in gds lef v cdl __tt.lib __ss.lib __ff.lib md png; do
    have=$(tar -tzf "$arch" | grep -c "^wcl-0.1.0/cells/[^/]*/[^/]*${ext/#[a-z]/.&}$")
    [ "$have" = "$n" ] && ok "archive holds $n *${ext}" || bad "archive holds $have of $n *${ext}"
  done
  for f in labs.md figures.md RELEASE_NOTES.md; do
    tar -tzf "$arch" | grep -q "^wcl-0.1.0/$f$" && ok "archive holds $f" || bad "archive lacks $f"
  done
else bad "release on a met list: exit $rc"; cat "$work/release_met.out" | head -10; fi

# 5. An existing release is never overwritten.
$rel 0.1.0 --build "$build" --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_passed.log" --datasheets "$build/test_scratch/datasheets" --out "$work/release_met" \
  > "$work/release_again.out" 2>&1; rc=$?
[ $rc = 2 ] && ok "a second release of 0.1.0 is refused (exit 2)" || bad "second release: exit $rc"
$rel 0.1 > /dev/null 2>&1; rc=$?
[ $rc = 2 ] && ok "VERSION 0.1 refused (exit 2)" || bad "VERSION 0.1: exit $rc"
exit $fail
