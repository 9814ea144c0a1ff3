#!/usr/bin/env bash
# OpenSTA reads every committed Liberty file of a corner with no error or warning, knows each
# cell, and reports a path through every cell that has timing arcs: the chain inv -> buf -> inv,
# and one instance of every power-clocked cell found in the files (clocked_design.sh).
#   sta_reads.sh SRC WORKDIR
set -euo pipefail
src=$1; work=$2; here=$src/tests/liberty
command -v sta >/dev/null || { echo "sta_reads: sta not on PATH"; exit 2; }
mkdir -p "$work"
fail=0
for corner in tt ss ff; do
  libs=$(find "$src"/cells -mindepth 2 -maxdepth 2 -name "*__$corner.lib" | sort)
  [ -n "$libs" ] || { echo "FAIL $corner: no committed cells/*/*__$corner.lib"; fail=1; continue; }
  log=$work/sta_$corner.log
  bash "$here/clocked_design.sh" $libs > "$work/clocked_$corner.v" 2>/dev/null \
    || { echo "FAIL $corner: clocked_design.sh could not write the clocked design"; fail=1; continue; }
  rc=0
  WCL_LIBS="$libs" WCL_DESIGN="$here/chain.v $work/clocked_$corner.v" sta -no_init -exit "$here/sta_chain.tcl" > "$log" 2>&1 || rc=$?
  echo "$corner: $(echo "$libs" | wc -l) files, sta exit $rc, log $log"
  [ $rc -eq 0 ] || { echo "FAIL $corner: sta exit status $rc"; fail=1; }
  if grep -nE "Error|Warning" "$log"; then echo "FAIL $corner: sta printed the lines above"; fail=1; fi
  grep -q "slack (MET)" "$log" || { echo "FAIL $corner: no path report with a slack"; fail=1; }
  for f in $libs; do
    for cell in $(sed -n 's/^ *cell ("\([^"]*\)").*/\1/p' "$f"); do
      grep -qx "LIB_CELL $cell" "$log" || { echo "FAIL $corner: $cell of $f is not among sta's cells"; fail=1; }
      if grep -q "timing ()" "$f"; then
        if grep -qE "[0-9] [v^] [A-Za-z0-9_]+/[A-Za-z0-9_]+ \($cell\)\$" "$log"; then echo "  $cell: on the reported path"
        else echo "FAIL $corner: timing cell $cell is missing from the path report"; fail=1; fi
      fi
    done
  done
  sed -n '/^Startpoint/,/slack/p' "$log" | sed -n 1,30p
done
if [ $fail -eq 0 ]; then echo "sta_reads: PASS"; else echo "sta_reads: FAILED"; fi
exit $fail
