#!/usr/bin/env bash
# Builds a release folder and archive from a finished test run; tags nothing.
#   release.sh VERSION [--build DIR] [--list FIGURES.tsv] [--labs LABS_MD] [--ci-time CI_TSV]
#              [--ctest-log LOG] [--datasheets DIR] [--out DIR]
# Defaults are the outputs of `bash .ci/run` (or `make test`) in the build folder. Refuses,
# exit 1 with the reason, while any test failed (or no test run is found) or any figure of
# the list is not met (the list is printed). Exit 2 on bad usage or a release that exists.
set -uo pipefail
src=$(cd "$(dirname "$0")/.." && pwd)
usage() { sed -n '2,8p' "$0" | sed 's/^# \{0,1\}//' >&2; exit 2; }
[ $# -ge 1 ] || usage
case $1 in -h|--help) sed -n '2,8p' "$0" | sed 's/^# \{0,1\}//'; exit 0 ;; esac
version=$1; shift
[[ $version =~ ^[0-9]+\.[0-9]+\.[0-9]+$ ]] || { echo "release: VERSION must be x.y.z, got '$version'" >&2; exit 2; }
build=$src/build
list= labs= ci= ctest_log= sheets= out=
while [ $# -gt 0 ]; do
  [ $# -ge 2 ] || usage
  case $1 in
    --build) build=$2 ;; --list) list=$2 ;; --labs) labs=$2 ;; --ci-time) ci=$2 ;;
    --ctest-log) ctest_log=$2 ;; --datasheets) sheets=$2 ;; --out) out=$2 ;; *) echo "release: unknown option $1" >&2; usage ;;
  esac
  shift 2
done
list=${list:-$src/FIGURES.tsv}; labs=${labs:-$build/test_scratch/labs_table/labs.md}
ci=${ci:-$build/ci_time.tsv}; ctest_log=${ctest_log:-$build/ctest.log}
sheets=${sheets:-$build/test_scratch/datasheets}; out=${out:-$build/release}
name=wcl-$version; dir=$out/$name

# 1. Every test of the run passed.
[ -f "$ctest_log" ] || { echo "release: refused: no test run found ($ctest_log); run bash .ci/run first"; exit 1; }
summary=$(grep -E "tests passed, [0-9]+ tests failed out of [0-9]+" "$ctest_log" | tail -n 1)
[ -n "$summary" ] || { echo "release: refused: $ctest_log has no test summary (the run did not finish)"; exit 1; }
echo "$summary" | grep -q "^100% tests passed" || { echo "release: refused: $summary"; grep "(Failed)" "$ctest_log" | head -20; exit 1; }

# 2. Every figure met.
figs=$(python3 "$src/tests/figures/figures.py" --list "$list" --labs "$labs" --ci-time "$ci" --require-met)
frc=$?
if [ $frc -ne 0 ]; then
  echo "release: refused: not every figure of $(basename "$list") is met"
  echo "$figs" | sed -n '/^Figures not yet met/,$p'
  exit 1
fi

# 3. The folder: nothing overwritten.
[ ! -e "$dir" ] && [ ! -e "$out/$name.tar.gz" ] || { echo "release: $dir or its archive exists; remove it or pick another version" >&2; exit 2; }
[ -d "$build/cells/gds" ] || { echo "release: no generated cells in $build/cells (run make cells)" >&2; exit 2; }
[ -f "$labs" ] || { echo "release: no labs table $labs" >&2; exit 2; }
mkdir -p "$dir/cells"
missing=()
for cdir in "$src"/cells/wcl__*/; do
  c=$(basename "$cdir"); d=$dir/cells/$c; mkdir -p "$d"
  for f in "$build/cells/gds/$c.gds" "$cdir$c.lef" "$cdir$c.v" "$cdir$c.cdl" "$cdir${c}__tt.lib" "$cdir${c}__ss.lib" "$cdir${c}__ff.lib" \
           "$sheets/$c.md" "$sheets/$c.png"; do
    if [ -f "$f" ]; then cp -L "$f" "$d/"; else missing+=("$f"); fi
  done
done
[ ${#missing[@]} -eq 0 ] || { echo "release: files missing, nothing released:" >&2; printf '  %s\n' "${missing[@]}" >&2; rm -rf "$dir"; exit 2; }
cp "$labs" "$dir/labs.md"
python3 "$src/tests/figures/figures.py" --list "$list" --labs "$labs" --ci-time "$ci" --out "$dir" > /dev/null \
  || { echo "release: the figures table could not be written, nothing released" >&2; rm -rf "$dir"; exit 1; }
rm -f "$dir/figures.tsv"

# 4. Release notes from the run's reports.
{
  echo "# waveclock-cell-labs $version"
  echo
  echo "Built $(date -u +%Y-%m-%d) from commit $(git -C "$src" rev-parse --short HEAD 2>/dev/null || echo unknown)."
  echo
  echo "## Tests"
  echo "$summary"
  [ -f "$ci" ] && echo "CI wall time: $(awk '{printf "%.1f min on %d cores", $1 / 60, $2}' "$ci")."
  echo
  echo "## Cells"
  for cdir in "$dir"/cells/*/; do
    c=$(basename "$cdir"); area=$(grep -m1 -E "^\s*area\s*:" "$cdir${c}__tt.lib" | tr -dc '0-9.')
    echo "- $c: $area um2, $(ls "$cdir" | wc -l) files"
  done
  echo
  echo "## Figures"
  sed '1,2d' "$dir/figures.md"
  echo
  echo "## Labs (10 MHz rows of the labs table)"
  grep -E "^\|( lab |---)" "$labs" | head -n 2
  grep -E "^\| [0-9]+ \| [^|]+ \| [0-9]+ \| 10 \|" "$labs"
} > "$dir/RELEASE_NOTES.md"
tar -C "$out" -czf "$out/$name.tar.gz" "$name" \
  || { echo "release: the archive could not be written" >&2; rm -f "$out/$name.tar.gz"; exit 1; }
echo "release: $dir and $out/$name.tar.gz ($(find "$dir" -type f | wc -l) files)"
