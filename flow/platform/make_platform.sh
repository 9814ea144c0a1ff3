#!/usr/bin/env bash
# Builds the run-time ORFS platform "wcl" under OUT: the kit's sky130hs tech LEF, tracks, RC,
# PDN, tap and FastRoute files (linked, never copied into the repository) with our SITE and
# our cells' LEF, Liberty and GDS in place of the kit's library.
#   make_platform.sh SRC CELLS OUT   (CELLS: gen_cells output; OUT: e.g. build-flow/flow/platform)
# Prints the cells whose committed Liberty is missing as "NOLIB <cell>".
set -euo pipefail
src=$(realpath "$1"); cells=$(realpath "$2"); out=$(realpath -m "$3")
kit="${FLOW_HOME:?FLOW_HOME is not set}/platforms/sky130hs"
[ -f "$kit/lef/sky130_fd_sc_hs.tlef" ] || { echo "make_platform: no sky130hs platform at $kit" >&2; exit 2; }
[ -s "$cells/lef/wcl.lef" ] && [ -s "$cells/gds/wcl.gds" ] && [ -s "$cells/manifest.tsv" ] \
  || { echo "make_platform: run gen_cells into $cells first" >&2; exit 2; }
rm -rf "$out"; mkdir -p "$out/lef" "$out/lib" "$out/gds"
# The kit's files the platform keeps: the rows, tracks and rules are the same on our 3.33 um template.
for f in lef/sky130_fd_sc_hs.tlef make_tracks.tcl setRC.tcl fastroute.tcl pdn.tcl \
         sky130hs.lyt sky130hs.lyp rcx_patterns.rules fill.json; do
  [ -e "$kit/$f" ] && ln -s "$kit/$f" "$out/$f"
done
cp "$src/flow/platform/config.mk" "$src/flow/platform/tapcell.tcl" "$src/flow/platform/wcl_lefdef.map" "$out/"
# Our library: every catalog cell (manifest rows of a cell kind), its LEF, GDS and tt Liberty.
awk -F'\t' 'NR>1 && $2 ~ /^(logic|tie|tap|fill|adiabatic)$/ {print $1}' "$cells/manifest.tsv" > "$out/cells.txt"
cp "$cells/lef/wcl.lef" "$out/lef/wcl.lef"
cp "$cells/gds/wcl.gds" "$out/gds/wcl.gds"
: > "$out/lib/nolib.txt"
while read -r c; do
  if [ -s "$src/cells/$c/${c}__tt.lib" ]; then
    cp "$src/cells/$c/${c}__tt.lib" "$out/lib/"
  else
    # No committed Liberty yet: the cell goes through as a LEF/Verilog blackbox with no timing.
    echo "$c" >> "$out/lib/nolib.txt"; echo "NOLIB $c"
    awk -f "$src/flow/platform/blackbox.awk" "$src/cells/$c/$c.v" > "$out/lib/$c.bb.v"
  fi
done < "$out/cells.txt"
# One Liberty library per corner for the tools (ABC and OpenSTA read one library per file):
# the committed per-cell files of a corner share one header (units, templates), checked here,
# and their cells are joined. tt drives synthesis; STA reads tt, ss and ff. A cell with a tt
# Liberty must have the other corners too, or the corners would time different netlists.
for k in tt ss ff; do
  while read -r c; do
    grep -qx "$c" "$out/lib/nolib.txt" && continue
    [ -s "$src/cells/$c/${c}__$k.lib" ] || { echo "make_platform: cells/$c has a tt Liberty but no ${c}__$k.lib" >&2; exit 1; }
    cp "$src/cells/$c/${c}__$k.lib" "$out/lib/"
  done < "$out/cells.txt"
  libs=("$out"/lib/*__$k.lib)
  header() { awk '/^  cell \(/{exit} {print}' "$1" | sed -e '/^library/d' -e '1,/\*\//d'; }
  for l in "${libs[@]}"; do
    cmp -s <(header "${libs[0]}") <(header "$l") || { echo "make_platform: $l has another Liberty header than ${libs[0]}" >&2; exit 1; }
  done
  name=$(sed -n 's/^library ("[^"]*__\('$k'_[^"]*\)") {/\1/p' "${libs[0]}")
  { awk '/^  cell \(/{exit} {print}' "${libs[0]}" | sed 's/^library (.*) {/library ("wcl_'"$name"'") {/'
    for l in "${libs[@]}"; do awk '/^  cell \(/{on=1} on{print}' "$l" | sed '$d'; done
    echo "}"; } > "$out/lib/wcl_$k.lib"
  mkdir -p "$out/lib/cells"; mv "${libs[@]}" "$out/lib/cells/"
done
echo "platform: $out ($(wc -l < "$out/cells.txt") cells, $(grep -c "^  cell (" "$out/lib/wcl_tt.lib") cells in wcl_tt.lib)"
