#!/usr/bin/env bash
# wcl_block's generated Verilog: the adiabatic pipeline of every catalog gate (gen_chain.tcl);
# every catalog cell must be in the routed block (expect_cells.txt).
#   prepare.sh SRC OUT   (OUT: run_block.sh's folder, with platform/ built)
set -euo pipefail
src=$1; out=$2
tclsh "$src/flow/designs/wcl_block/gen_chain.tcl" "$out/platform/cells.txt" "$out/platform/lef/wcl.lef" \
  "$out/design/wcl_pc_chain.v"
cp "$out/platform/cells.txt" "$out/design/expect_cells.txt"
