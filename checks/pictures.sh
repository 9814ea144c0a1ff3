#!/usr/bin/env bash
# A PNG of every generated cell and check layout: BUILD/pictures/<top>.png, titled with the
# manifest's name, kind and width in sites. Arrays get a 4000 px cap (they are cut in strips).
# KLayout's start-up (~4 s) dominates each render, so they run in parallel.
set -euo pipefail
b=$(realpath "$1"); here=$(dirname "$(realpath "$0")")
mkdir -p "$b/pictures"
render() {  # top kind sites dut
  local top=$1 kind=$2 sites=$3 dut=$4 title="$1 ($2)" cap=()
  [ "$kind" = context ] && title="$top ($dut between taps)"
  [ "$kind" = lvs_bench ] && title="$top (LVS bench of $dut)"
  [ "$kind" = array ] && cap=(-rd width=4000)
  klayout -zz -r "$here/render_png.py" -rd gds="$b/cells/gds/$top.gds" -rd png="$b/pictures/$top.png" \
    -rd title="$title" -rd sites="$sites" "${cap[@]}" > "$b/pictures/$top.log" 2>&1 \
    || { cat "$b/pictures/$top.log" >&2; echo "pictures: $top failed" >&2; return 1; }
}
export -f render; export b here
tail -n +2 "$b/cells/manifest.tsv" | awk -F'\t' '{print $1, $2, $3, ($5 == "" ? "-" : $5)}' \
  | xargs -P "${JOBS:-$(nproc)}" -n 4 bash -c 'render "$@"' _
echo "pictures: $(tail -n +2 "$b/cells/manifest.tsv" | wc -l) PNG files in $b/pictures"
