#!/usr/bin/env bash
# make capstone: lab 7's reference, the GF(2^4) multiplier, through every lab-7 check
# (tools/grade_netlist.sh): generated from the polynomial, static checks and function in Icarus,
# placed and routed by ORFS, Magic and KLayout DRC, LVS, the extraction simulated in ngspice.
#   run_capstone.sh [BUILD]   -> BUILD/capstone/ (wcl_gf16.gds, wcl_gf16.png, report.md,
#                                capstone.txt: the summary printed at the end)
set -uo pipefail
src=$(cd "$(dirname "$(realpath "$0")")/.." && pwd)
build=$(realpath -m "${1:-$src/build}")
out=$build/capstone
rm -rf "$out"; mkdir -p "$out"  # a build product, remade on every run (as BUILD/flow)
SECONDS=0  # the run's duration, for the reader only
rc=0
bash "$src/tools/grade_netlist.sh" --lab 7 --candidate reference --build "$build" --out "$out" > "$out/grade.log" || rc=$?
secs=$SECONDS
gds=$out/work/results/wcl/wcl_gf16/base/6_final.gds
[ -s "$gds" ] && cp "$gds" "$out/wcl_gf16.gds"
ev() { sed -n "s/^CHECK $1 [a-z]*: //p" "$out/checks.txt" 2>/dev/null; }
vd() { sed -n "s/^CHECK $1 \([a-z]*\):.*/\1/p" "$out/checks.txt" 2>/dev/null; }
{
  echo "== capstone: GF(2^4) multiplier, lab 7 reference (report $out/report.md) =="
  echo "gates         : $(sed -n 's/^PIPELINE //p' "$out/static.txt" 2>/dev/null)"
  echo "static checks : $(for c in library_cells power_clocks dual_rail phase balance; do printf '%s %s, ' $c "$(vd $c)"; done | sed 's/, $//')"
  echo "function      : $(vd function) - $(ev function)"
  [ -s "$out/summary.txt" ] && grep -E "^(final GDS|flow run time|cells|core area|Magic DRC|KLayout DRC|LVS|STA|picture) " "$out/summary.txt"
  echo "extracted sim : $(vd extracted_sim) - $(ev extracted_sim)"
  echo "result        : $(sed -n 's/^result: //p' "$out/report.md") score $(sed -n 's/^score: //p' "$out/report.md")"
  echo "total time    : $secs s"
} | tee "$out/capstone.txt"
[ $rc = 0 ] || { echo "capstone: FAILED (see $out/report.md, $out/grade.log)" >&2; exit 1; }
