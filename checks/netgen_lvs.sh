#!/usr/bin/env bash
# netgen LVS of a layout netlist against a schematic with the project's setup and verdict, the
# one way every LVS here runs netgen (a cell, a lab candidate, a routed block).
#   netgen_lvs.sh LAYOUT LAYOUT_CELL SCHEMATIC SCHEMATIC_CELL WORKDIR
#   -> WORKDIR/lvs.report and netgen.log; prints "match" (exit 0), or the reasons one a line
#      (exit 1, checks/lvs_report.sh), or why there is no verdict (exit 2)
# Setup: checks/netgen_setup.tcl (the kit's, with parallel fets counted). netgen is handed short
# relative names only: with a file name past about 256 characters (a checkout deep in a long
# path) it reads the netlist and then writes no report at all.
set -uo pipefail
here=$(dirname "$(realpath "$0")")
[ $# = 5 ] || { echo "usage: netgen_lvs.sh LAYOUT LAYOUT_CELL SCHEMATIC SCHEMATIC_CELL WORKDIR" >&2; exit 2; }
layout=$(realpath "$1"); lcell=$2; schem=$(realpath "$3"); scell=$4; work=$(realpath -m "$5")
command -v netgen > /dev/null || { echo "netgen not on PATH"; exit 2; }
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" ] || { echo "the kit's netgen setup is missing"; exit 2; }
for f in "$layout" "$schem"; do [ -f "$f" ] || { echo "no netlist $f"; exit 2; }; done
mkdir -p "$work"
cd "$work" || exit 2
rm -f lvs.report netgen.log
# Each copy keeps its suffix: netgen picks the netlist format by it.
l=netgen_layout.${layout##*.}; s=netgen_schematic.${schem##*.}
[ "$layout" = "$work/$l" ] || cp "$layout" "$l"
[ "$schem" = "$work/$s" ] || cp "$schem" "$s"
cp "$here/netgen_setup.tcl" netgen_setup.tcl
netgen -batch lvs "$l $lcell" "$s $scell" netgen_setup.tcl lvs.report > netgen.log 2>&1
bash "$here/lvs_report.sh" lvs.report
