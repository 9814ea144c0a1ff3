#!/usr/bin/env bash
# The figures table and the release gate, on fixtures (tests/cases/figures/) and on the real
# list. Each check states what it expects; any miss fails the test. Damaged inputs (a duplicate
# row, a row deleted from the list) are refused in the same run as the originals pass.
#   figures_test.sh SRC BUILD WORK
set -uo pipefail
src=$1; build=$2; work=$3
fx=$src/tests/cases/figures
fig="python3 $src/tests/figures/figures.py"
rm -rf "$work"; mkdir -p "$work"
fail=0
ok() { echo "PASS   $1"; }
bad() { echo "WRONG  $1"; fail=1; }
caught() { echo "CAUGHT $1"; }
missed() { echo "MISSED $1"; fail=1; }
status_of() { awk -F'\t' -v id="$2" '$1 == id {print $2}' "$1/figures.tsv"; }
note_of() { awk -F'\t' -v id="$2" '$1 == id {print $7}' "$1/figures.tsv"; }

# 1. Each outcome is told apart; a failed run (any column of a FAIL row, the width too), a
#    missing row and an 8-core run are "not measured", a row not built is "not built", never
#    "met"; a later table of the labs table is read with its own header.
$fig --list "$fx/mixed_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_8core.tsv" --out "$work/mixed" > "$work/mixed.out"; rc=$?
[ $rc = 0 ] && ok "the mixed list reads (exit 0)" || bad "the mixed list: exit $rc $(cat "$work/mixed.out")"
for want in "met_row met" "unmet_row NOT MET" "failed_run not measured" "absent_row not measured" \
            "ci_8core not measured" "later not built" "failed_width not measured" "own_header met"; do
  id=${want%% *}; st=${want#* }
  got=$(status_of "$work/mixed" "$id")
  [ "$got" = "$st" ] && ok "$id is '$st'" || bad "$id is '$got', wanted '$st'"
done
note=$(note_of "$work/mixed" failed_width)
[[ $note == "FAIL: cycle 3"* ]] && caught "figures: a width from a FAIL row is not measured: $note" || missed "figures: failed_width's note is '$note'"
grep -q "^Figures not yet met: 6 of 8, of which 1 not built$" "$work/mixed.out" && ok "6 of 8 listed as not yet met, 1 not built" \
  || bad "not-met count: $(grep '^Figures' "$work/mixed.out")"
grep -q "^- later: not built, needs a multiplier energy bench" "$work/mixed.out" && ok "a row not built is listed with what it needs" \
  || bad "the not-built row is not listed with what it needs"
ids_out=$(awk -F'\t' 'NR > 1 {print $1}' "$work/mixed/figures.tsv" | sort | paste -sd' ')
ids_in=$(grep -v '^#' "$fx/mixed_list.tsv" | cut -f1 | sort | paste -sd' ')
[ "$ids_out" = "$ids_in" ] && ok "the ids printed are the list's" || bad "ids printed '$ids_out', listed '$ids_in'"

# 2. Damaged inputs refused (exit 2, named), the originals above passing: a labs table with one
#    row twice; a list with one row deleted, against the original (--baseline) and against the
#    list's git history (a throwaway repository, so the default reading of history is proven).
sed '/| WCS-QuAL NOT\/BUF | 9 | 10 | ss |/p' "$fx/labs.md" > "$work/labs_dup.md"
$fig --list "$fx/mixed_list.tsv" --labs "$work/labs_dup.md" > "$work/dup.out" 2>&1; rc=$?
[ $rc = 2 ] && grep -q "a second row for WCS-QuAL NOT/BUF / 10 / ss" "$work/dup.out" && caught "figures: a labs table with one row twice, refused and named" \
  || missed "figures: duplicate row: exit $rc $(cat "$work/dup.out")"
grep -v "^unmet_row" "$fx/mixed_list.tsv" > "$work/list_minus_one.tsv"
$fig --list "$work/list_minus_one.tsv" --labs "$fx/labs.md" --baseline "$fx/mixed_list.tsv" > "$work/minus.out" 2>&1; rc=$?
[ $rc = 2 ] && grep -q "rows missing from the list: unmet_row" "$work/minus.out" && caught "figures: a row deleted from a copy of the list, named against the original" \
  || missed "figures: deleted row against the baseline: exit $rc $(cat "$work/minus.out")"
$fig --list "$fx/mixed_list.tsv" --labs "$fx/labs.md" --baseline "$fx/mixed_list.tsv" > /dev/null 2>&1; rc=$?
[ $rc = 0 ] && ok "the whole list against itself passes" || bad "the whole list against itself: exit $rc"
repo=$work/history; mkdir -p "$repo"
g() { git -C "$repo" -c user.name=figures -c user.email=figures@localhost -c commit.gpgsign=false "$@" > /dev/null; }
g init -q && cp "$fx/mixed_list.tsv" "$repo/FIGURES.tsv" && g add FIGURES.tsv && g commit -q -m list || bad "could not make the history repository"
$fig --list "$repo/FIGURES.tsv" --labs "$fx/labs.md" > /dev/null 2>&1; rc=$?
[ $rc = 0 ] && ok "a tracked list equal to its history passes" || bad "tracked list: exit $rc"
grep -v "^ci_8core" "$fx/mixed_list.tsv" > "$repo/FIGURES.tsv"
$fig --list "$repo/FIGURES.tsv" --labs "$fx/labs.md" > "$work/history.out" 2>&1; rc=$?
[ $rc = 2 ] && grep -q "rows missing from the list: ci_8core (in the list at commit" "$work/history.out" \
  && caught "figures: a row deleted from a tracked list, named from its git history" || missed "figures: deleted tracked row: exit $rc $(cat "$work/history.out")"
g commit -q -a -m "drop a row"
$fig --list "$repo/FIGURES.tsv" --labs "$fx/labs.md" > /dev/null 2>&1; rc=$?
[ $rc = 2 ] && ok "a deletion committed is still refused" || bad "committed deletion: exit $rc"
$fig --list "$fx/mixed_list.tsv" --labs "$fx/labs.md" --require-met > /dev/null; rc=$?
[ $rc = 1 ] && ok "--require-met exits 1 on an unmet list" || bad "--require-met exit $rc on an unmet list"
$fig --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" --require-met > "$work/met.out"; rc=$?
[ $rc = 0 ] && ok "--require-met exits 0 when every row is met" || bad "--require-met exit $rc on a met list: $(tail -3 "$work/met.out")"
printf 'bad\trow\n' > "$work/broken.tsv"
$fig --list "$work/broken.tsv" > "$work/broken.out" 2>&1; rc=$?
[ $rc = 2 ] && grep -q "wanted 8" "$work/broken.out" && ok "a malformed list is refused (exit 2)" || bad "malformed list: exit $rc"

# 3. The real list reads (with its history), and the release is refused while a row is open,
#    even after a run whose tests all passed; a met list with one row not built is refused too.
$fig --list "$src/FIGURES.tsv" --labs "$fx/labs.md" > "$work/real.out" 2>&1; rc=$?
[ $rc = 0 ] && ok "FIGURES.tsv reads" || bad "FIGURES.tsv: exit $rc $(tail -3 "$work/real.out")"
rel="bash $src/tools/release.sh"
$rel 0.1.0 --build "$build" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" --ctest-log "$fx/ctest_passed.log" \
  --out "$work/release_real" > "$work/release_real.out" 2>&1; rc=$?
if [ $rc = 1 ] && grep -q "^Figures not yet met" "$work/release_real.out" && grep -q "^- lab6_reject_2ff: not built" "$work/release_real.out" \
   && [ ! -e "$work/release_real/wcl-0.1.0.tar.gz" ]; then ok "release refused on the real list, list printed"
else bad "release on the real list: exit $rc"; head -5 "$work/release_real.out"; fi

{ cat "$fx/met_list.tsv"; printf 'nb\tmultiplier\tnot built\ta multiplier bench\t-\t-\t\tfixture\n'; } > "$work/met_plus_not_built.tsv"
$rel 0.1.0 --build "$build" --list "$work/met_plus_not_built.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_passed.log" --out "$work/release_nb" > "$work/release_nb.out" 2>&1; rc=$?
[ $rc = 1 ] && grep -q "^- nb: not built, needs a multiplier bench" "$work/release_nb.out" && [ ! -e "$work/release_nb/wcl-0.1.0.tar.gz" ] \
  && ok "release refused on a met list with one row not built" || bad "release with a row not built: exit $rc"

# 4. A failed test run refuses the release even with every figure met.
$rel 0.1.0 --build "$build" --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_failed.log" --out "$work/release_failed" > "$work/release_failed.out" 2>&1; rc=$?
[ $rc = 1 ] && grep -q "1 tests failed" "$work/release_failed.out" && ok "release refused after a failed test" \
  || bad "release after a failed test: exit $rc"

# 5. A met list with a passed run builds the archive with every view of every cell.
$rel 0.1.0 --build "$build" --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_passed.log" --datasheets "$build/test_scratch/datasheets" --out "$work/release_met" \
  > "$work/release_met.out" 2>&1; rc=$?
arch=$work/release_met/wcl-0.1.0.tar.gz
if [ $rc = 0 ] && [ -f "$arch" ] && tar -tzf "$arch" > "$work/archive.txt"; then
  n=$(ls -d "$src"/cells/wcl__*/ | wc -l)
  for ext in gds lef v cdl __tt.lib __ss.lib __ff.lib md png; do
    have=$(grep -c "^wcl-0.1.0/cells/[^/]*/[^/]*${ext/#[a-z]/.&}$" "$work/archive.txt")
    [ "$have" = "$n" ] && ok "archive holds $n *${ext}" || bad "archive holds $have of $n *${ext}"
  done
  for f in labs.md figures.md RELEASE_NOTES.md; do
    grep -q "^wcl-0.1.0/$f$" "$work/archive.txt" && ok "archive holds $f" || bad "archive lacks $f"
  done
else bad "release on a met list: exit $rc"; cat "$work/release_met.out" | head -10; fi

# 6. An existing release is never overwritten.
$rel 0.1.0 --build "$build" --list "$fx/met_list.tsv" --labs "$fx/labs.md" --ci-time "$fx/ci_2core.tsv" \
  --ctest-log "$fx/ctest_passed.log" --datasheets "$build/test_scratch/datasheets" --out "$work/release_met" \
  > "$work/release_again.out" 2>&1; rc=$?
[ $rc = 2 ] && ok "a second release of 0.1.0 is refused (exit 2)" || bad "second release: exit $rc"
$rel 0.1 > /dev/null 2>&1; rc=$?
[ $rc = 2 ] && ok "VERSION 0.1 refused (exit 2)" || bad "VERSION 0.1: exit $rc"
exit $fail
