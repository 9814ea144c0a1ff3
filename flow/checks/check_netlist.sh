#!/usr/bin/env bash
# Static and function checks of a power-clocked dual-rail netlist against a netlist lab's spec,
# in order: library cells, power-clocks, dual rail, phase, balance (pipeline_check.py), then the
# function on all operand pairs in Icarus on the cells' Verilog models (the spec's function_tb.v
# against its model). Stops at the first failure.
#   check_netlist.sh SRC SPEC_DIR NETLIST.v WORK
# Prints "CHECK <name> pass|fail: ..." lines and the PIPELINE line; exit 0 pass, 1 fail, 2 bad input.
set -uo pipefail
src=$1; spec=$2; netlist=$(realpath -m "$3"); work=$4
[ -s "$netlist" ] || { echo "check_netlist: no netlist at $netlist" >&2; exit 2; }
mkdir -p "$work" || exit 2
lab=$spec/lab.txt
cells=$(awk '$1 == "cells" {$1 = ""; print}' "$lab")
lefs=(); models=()
for c in $cells; do lefs+=(--lef "$src/cells/$c/$c.lef"); models+=("$src/cells/$c/$c.v"); done
python3 "$src/flow/checks/pipeline_check.py" --spec "$lab" --netlist "$netlist" "${lefs[@]}" | tee "$work/static.txt"
rc=${PIPESTATUS[0]}
[ "$rc" = 0 ] || exit "$rc"
lat=$(sed -n 's/^PIPELINE .*latency_cycles=\([0-9]*\).*/\1/p' "$work/static.txt")
model=$(awk '$1 == "model" {print $2}' "$lab")
if ! iverilog -g2012 -P "function_tb.LAT=$lat" -o "$work/function.vvp" "$spec/function_tb.v" "$src/$model" \
     "$netlist" "${models[@]}" > "$work/iverilog.log" 2>&1; then
  echo "CHECK function fail: the netlist does not compile with the cells' models: $(grep -v 'Choosing typ' "$work/iverilog.log" | head -3 | tr '\n' ' ')"
  exit 1
fi
vrc=0; (cd "$work" && vvp -n function.vvp > function.log 2>&1) || vrc=$?
res=$(grep "_PIPELINE mismatches" "$work/function.log" | tail -n 1)
# The bench ends with $finish (exit 0) whatever it counts: any other exit is a run that broke.
if [ $vrc != 0 ]; then
  echo "CHECK function fail: the bench did not run to its end in Icarus (vvp exit $vrc; see $work/function.log)"
  exit 1
elif [[ $res == *"mismatches 0 of 256"* ]]; then
  echo "CHECK function pass: all 256 operand pairs match the model in Icarus (latency $lat cycles)"
else
  echo "CHECK function fail: ${res:-no result (see $work/function.log)}; first: $(grep -m1 '^mismatch' "$work/function.log")"
  exit 1
fi
