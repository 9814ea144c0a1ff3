#!/usr/bin/env bash
# Where the WCS-QuAL references' energy goes after extraction (the energy targets),
# from the repository root after `make cells`: each reference's R+C netlist on the lab bench
# (tt, 10 MHz, 10 fF per rail, every transition) four ways -
#   schematic   the lab's hand-written CDL (no diffusion, no wiring)
#   junctions   the extracted netlist without its capacitors: device diffusion (ad/as/pd/ps) only
#   no inputs   the extracted netlist without the capacitors that touch an input net
#   extracted   the whole extracted netlist (what the grader measures)
# so the steps between rows are the cost of diffusion, of rail and internal wiring, and of the
# input couplings. Writes under build/energy_floor/ and prints one table.
set -euo pipefail
root=$(cd "$(dirname "$0")/../../.." && pwd); b=$root/build; out=$b/energy_floor
[ -x "$b/bin/adiabatic_bench" ] && [ -x "$b/bin/extract" ] && [ -d "$b/cells/mag" ] ||
  { echo "energy_floor: run 'make cells' first" >&2; exit 2; }
mkdir -p "$out"
gates="lab1_wcs_buf:wcl__wcs_buf_1 lab4_wcs_and:wcl__wcs_and2_1 lab4_wcs_or:wcl__wcs_or2_1 lab4_wcs_xor:wcl__wcs_xor2_1"
cells=$(for g in $gates; do echo -n "${g#*:} "; done)
"$b/bin/extract" --mag "$b/cells/mag" --script "$root/checks/extract.tcl" --work "$out/extract" $cells > "$out/extract.txt"
bench() {  # netlist cell ins work -> "Eav %NED"
  local args=(--netlist "$1" --subckt "$2" --out OUT:OUT_B --pc PC --dc VPWR=1.8 --dc VGND=0 --dc VPB=1.8 --dc VNB=0
              --corner tt --freq 10e6 --load 10e-15 --work "$4")
  for i in $3; do args+=(--in "$i:${i}_B"); done
  "$b/bin/adiabatic_bench" "${args[@]}" > "$4.txt"
  sed -n 's/^transitions.*Eav \([0-9.]*\) fJ.*%NED \([0-9.]*\).*/\1 \2/p' "$4.txt"
}
printf '| cell | schematic fJ | junctions fJ | no inputs fJ | extracted fJ (%%NED) |\n|---|---|---|---|---|\n'
for g in $gates; do
  spec=${g%%:*}; cell=${g#*:}; ins=A; [ "$cell" = wcl__wcs_buf_1 ] || ins="A B"
  rcx=$(awk -v c="$cell" '$1 == c {print $3}' "$out/extract.txt")
  [ -f "$rcx" ] || { echo "energy_floor: no extraction of $cell (see $out/extract)" >&2; exit 1; }
  grep -v '^C' "$rcx" > "$out/${cell}_junctions.spice"
  # a capacitor line is "Cn a b value": drop it when a or b is an input net or one of its pieces
  awk -v ins="$ins" 'BEGIN { n = split(ins, x, " "); for (i = 1; i <= n; i++) { inp[x[i]]; inp[x[i] "_B"] } }
    /^C/ { a = $2; b = $3; sub(/\..*/, "", a); sub(/\..*/, "", b); if ((a in inp) || (b in inp)) next } { print }' \
    "$rcx" > "$out/${cell}_no_inputs.spice"
  s=$(bench "$root/tests/cases/$spec/$cell.cdl" "$cell" "$ins" "$out/${cell}_schematic") &&
  j=$(bench "$out/${cell}_junctions.spice" "$cell" "$ins" "$out/${cell}_junctions") &&
  n=$(bench "$out/${cell}_no_inputs.spice" "$cell" "$ins" "$out/${cell}_no_inputs") &&
  e=$(bench "$rcx" "$cell" "$ins" "$out/${cell}_extracted") || { echo "energy_floor: a bench of $cell failed" >&2; exit 1; }
  printf '| %s | %s | %s | %s | %s (%s) |\n' "$cell" "${s% *}" "${j% *}" "${n% *}" "${e% *}" "${e#* }"
done
