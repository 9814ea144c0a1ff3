#!/usr/bin/env bash
# The error lines of a Magic extraction log, the one rule every extraction of the project uses
# (lab grading, characterization, the labs table and point runs, LVS, the routed blocks).
#   extract_errors.sh LOG...   -> exit 0: none (prints nothing); exit 1: a first line naming the
#                                 nodes, then the error lines; exit 2: a LOG is missing
# Magic goes on after these and still writes a netlist: extresist leaves out the net it could
# not trace (its resistor network, or the whole net), so the netlist simulates, but wrongly.
# An error line is one of Magic's own error reports:
#   Error ...                        "Error in extracting node OUT", "Error:  Orphaned node ...",
#                                    "Error: Node with no area.", "Error:  Resistor R missing
#                                    terminal node!"
#   Couldn't find wire|device|a terminal of the device at X Y   (extresist, before its Error)
#   Missing gate|terminal connection of device at (X Y) on net N
#   Node N has force label but no drive point or driving device
#   Bad tile type name in .ext file for node N
# Warnings and notes are not errors: "Warning:  Ports "PC" and "VPWR" are electrically shorted"
# is a connection LVS judges; "Note:  Substrate node ... not extracted as network" is by design;
# the RLIMIT_NOFILE warning is Tcl's. A clean extraction of every cell prints none of these.
# Not read here either: extract's count of geometry feedback, "Total of N errors (check feedback
# entries)", and ext2spice's "connect(1): no such node ...". The routed capstone's R+C
# extraction prints both today (376 connect lines, all on instances' nwell node w_n38_666#)
# while its LVS matches and its simulation passes.
# The feedback entries are Magic's, not the layout's. With "extract do resistance" Magic fills
# each cell's bounding box, wherever the cell has no well, with the substrate type pwell (its
# extResPrepSubstrate); the hierarchical pass then reports "Illegal overlap between nwell and
# pwell (types do not connect)" where another instance's nwell lies over that fill. The wells
# themselves never overlap: without "extract do resistance" the same layouts give 0 entries.
# Two fills make every one of the capstone's 10822 entries: the band between a cell's nwell
# top and its VPWR rail's top (0.24 um in our cells, whose nwell ends at the cell's edge; 0.05 um
# in the kit's, whose nwell passes it by 0.19 um) under the nwell of the flipped row that shares
# the rail; and the via cells OpenROAD writes (VIA_M1M2_PR and the like), boxes without well,
# over a cell's nwell. Flattening the vias leaves 3366 entries; drawing nwell up to every
# cell's box top leaves 7732; doing both leaves 0. The kit's own sky130_fd_sc_hd cells, read
# from its GDS and placed as OpenROAD places them, give them too: tapvpwrvgnd_1 inv_1 fill_4
# inv_1 tapvpwrvgnd_1 fill_8 fill_1 in four rows N FS N FS give 128 entries, and our cells in
# the same order and rows 128; in one row both give 0. With those kit cells' bands filled with
# nwell (0 entries), ten VIA_M1M2_PR over their nwell give 40, over no well 0.
# abut_array (4 rows, N FS FN S) gives 24484, all in the same bands. So the count is not read.
set -uo pipefail
[ $# -ge 1 ] || { echo "usage: extract_errors.sh LOG..." >&2; exit 2; }
for log in "$@"; do [ -f "$log" ] || { echo "extract_errors: no log $log" >&2; exit 2; }; done
pattern="^Error|^Couldn't find (wire|device|a terminal of the device) at |^Missing (gate|terminal) connection of device |has force label but no drive point|^Bad tile type name in \.ext file"
lines=$(cat "$@" | grep -E "$pattern" | awk '!seen[$0]++')  # Magic repeats them per pass
[ -n "$lines" ] || exit 0
nodes=$(echo "$lines" | sed -nE \
  -e 's/^Error in extracting node ([^ ]+).*/\1/p' \
  -e 's/.*Orphaned node "([^"]+)".*/\1/p' \
  -e 's/.* on net ([^ ]+).*/\1/p' \
  -e 's/^Node ([^ ]+) has force label.*/\1/p' \
  -e 's/^Bad tile type name in \.ext file for node ([^ ]+).*/\1/p' | awk '!seen[$0]++' | paste -sd, | sed 's/,/, /g')
n=$(echo "$lines" | wc -l)
echo "Magic's extraction printed $n error line(s)$([ -n "$nodes" ] && echo ", on node(s) $nodes" || echo ", naming no node"):"
echo "$lines" | head -10 | sed 's/^/  /'
[ "$n" -le 10 ] || echo "  ... ($((n - 10)) more)"
exit 1
