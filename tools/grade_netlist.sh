#!/usr/bin/env bash
# grade_netlist.sh --lab N --candidate NETLIST.v|reference [--build DIR] [--out DIR]
# Grades a netlist lab (tests/cases/lab<N>_*/lab.txt; lab 7: the GF(2^4) multiplier) like a
# cell lab: checks first, in order, stopping at the first failure - library cells, power-clocks,
# dual rail, phase, balance, function (all 256 operand pairs in Icarus on the cells' models),
# then place and route (ORFS), Magic DRC, KLayout DRC, LVS, and the routed block's extraction
# simulated in ngspice - and, only when all pass, the score: the routed core area over the
# reference's (lab.txt: reference_core_um2), so 1.00 is the reference and lower wins.
# Writes report.md into a new folder (default <build>/grade/lab<N>/<run-id>; nothing is
# overwritten) beside the flow's outputs; progress on stderr. The extracted simulation's random
# operands come from seed 1, so a grade repeats; WCL_SIM_SEED=N draws others (the seed is in the
# report). Exit 0 PASS, 1 a check failed, 2 bad usage.
set -uo pipefail
src=$(cd "$(dirname "$(realpath "$0")")/.." && pwd)
usage() { sed -n '2,12p' "$0" | sed 's/^# \{0,1\}//'; }
lab= cand= build=$src/build out=
while [ $# -gt 0 ]; do
  case $1 in
    --lab) lab=${2:-}; shift 2 ;;
    --candidate) cand=${2:-}; shift 2 ;;
    --build) build=${2:-}; shift 2 ;;
    --out) out=${2:-}; shift 2 ;;
    -h|--help) usage; exit 0 ;;
    *) echo "grade_netlist: unknown option '$1'" >&2; usage >&2; exit 2 ;;
  esac
done
[[ $lab =~ ^[0-9]+$ ]] || { echo "grade_netlist: missing --lab N" >&2; exit 2; }
[ -n "$cand" ] || { echo "grade_netlist: missing --candidate NETLIST.v|reference" >&2; exit 2; }
spec=$(ls -d "$src"/tests/cases/lab${lab}_*/ 2>/dev/null | head -1); spec=${spec%/}
[ -f "$spec/lab.txt" ] || { echo "grade_netlist: lab $lab is not a netlist lab (no tests/cases/lab${lab}_*/lab.txt)" >&2; exit 2; }
if [ "$cand" != reference ]; then
  [ -s "$cand" ] || { echo "grade_netlist: no candidate netlist at $cand" >&2; exit 2; }
  cand=$(realpath "$cand")
fi
build=$(realpath -m "$build")
if [ -z "$out" ]; then
  out=$build/grade/lab$lab/$(date -u +%Y%m%d-%H%M%S)
  while [ -e "$out" ]; do out=$out-1; done
fi
out=$(realpath -m "$out")
[ ! -e "$out/report.md" ] || { echo "grade_netlist: $out already holds a report; pick another --out" >&2; exit 2; }
mkdir -p "$out" || exit 2
design=$(awk '$1 == "design" {print $2}' "$spec/lab.txt")
top=$(awk '$1 == "top" {print $2}' "$spec/lab.txt")
ref_core=$(awk '$1 == "reference_core_um2" {print $2}' "$spec/lab.txt")

checks=$out/checks.txt; : > "$checks"
all_checks="library_cells power_clocks dual_rail phase balance function place_and_route magic_drc klayout_drc lvs extracted_sim"
say() { echo "grade_netlist: $*" >&2; }
verdict() { echo "CHECK $1 $2: $3" >> "$checks"; say "$1 $2"; }
finish() {  # finish PASS|FAIL [score]
  {
    echo "# Lab $lab: $(awk '$1 == "title" {$1 = ""; print substr($0, 2)}' "$spec/lab.txt")"
    echo
    echo "candidate: $cand"
    echo
    echo "| # | check | verdict | evidence |"
    echo "|---|---|---|---|"
    awk '{v = $3; sub(":", "", v); e = $0; sub(/^CHECK [^ ]+ [^ ]+ /, "", e); gsub(/\|/, "/", e); printf "| %d | %s | %s | %s |\n", NR, $2, v, e}' "$checks"
    echo
    left=$(for c in $all_checks; do grep -q "^CHECK $c " "$checks" || echo "$c"; done | tr '\n' ' ')
    [ -z "$left" ] || { echo "not run (an earlier check failed): $left"; echo; }
    [ -s "$out/static.txt" ] && grep "^PIPELINE" "$out/static.txt" | sed 's/^/pipeline: /' && echo
    echo "result: $1"
    echo "score: ${2:-no score}"
  } > "$out/report.md"
  cat "$out/report.md"
  echo
  echo "report: $out/report.md"
  [ "$1" = PASS ]
  exit $?
}

# 1. The netlist: the candidate's, or the reference generated from the polynomial.
if [ "$cand" = reference ]; then
  python3 "$src/$(awk '$1 == "reference" {print $2}' "$spec/lab.txt")" "$out/candidate.v" >&2 || { echo "grade_netlist: reference generation failed" >&2; exit 2; }
else
  cp "$cand" "$out/candidate.v"
fi

# 2. Static checks and function, before any routing.
say "static checks and function (Icarus) ..."
bash "$src/flow/checks/check_netlist.sh" "$src" "$spec" "$out/candidate.v" "$out/static" > "$out/static.txt" 2>&1
rc=$?
grep "^CHECK" "$out/static.txt" >> "$checks"
sed -n 's/^CHECK \([a-z_]*\) \([a-z]*\):.*/grade_netlist: \1 \2/p' "$out/static.txt" >&2
if [ $rc != 0 ]; then
  [ $rc = 1 ] || verdict read_netlist fail "$(tail -3 "$out/static.txt" | tr '\n' ' ')"
  finish FAIL
fi
depth=$(sed -n 's/^PIPELINE depth=\([0-9]*\).*/\1/p' "$out/static.txt")

# 3. Place and route, DRC both decks, LVS (flow/run_block.sh on the design, this netlist).
say "place and route, DRC, LVS (OpenROAD-flow-scripts) ..."
flow_rc=0
WCL_NETLIST=$out/candidate.v bash "$src/flow/run_block.sh" "$build" "$design" "$out" > "$out/flow.log" 2>&1 || flow_rc=$?
summ=$out/summary.txt
gds=$out/work/results/wcl/$top/base/6_final.gds
if [ ! -s "$gds" ] || [ ! -s "$summ" ]; then
  verdict place_and_route fail "the flow stopped: $(grep -m3 "FAILED\|ERROR" "$out/flow.log" | tr '\n' ' ') (log $out/flow.log)"
  finish FAIL
fi
n_inst=$(sed -n 's/^cells *: \([0-9]*\) instances.*/\1/p' "$summ")
core_txt=$(sed -n 's/^core area *: //p' "$summ")
t_flow=$(sed -n 's/^flow run time : \([0-9.]*\) s.*/\1/p' "$summ")
verdict place_and_route pass "$n_inst instances placed and routed; core $core_txt; flow $t_flow s"
for k in "magic_drc:Magic DRC" "klayout_drc:KLayout DRC"; do
  n=$(sed -n "s/^${k#*:} *: \([0-9]*\) errors.*/\1/p" "$summ")
  [ "$n" = 0 ] && verdict "${k%%:*}" pass "0 errors on the merged GDS" \
    || { verdict "${k%%:*}" fail "${n:-no} errors (${out}/checks)"; finish FAIL; }
done
if grep -q "^LVS *: match" "$summ"; then verdict lvs pass "Magic extraction matches the final netlist with each cell's CDL (netgen)"
else verdict lvs fail "$(sed -n 's/^LVS *: //p' "$summ") ($out/checks/lvs.report)"; finish FAIL; fi
# DRC and LVS clean, yet the flow failed (a check of its own, the picture): not a pass.
[ $flow_rc = 0 ] || { verdict flow fail "run_block.sh exit $flow_rc: $(grep -m3 "^block: " "$out/flow.log" | tr '\n' ' ')(log $out/flow.log)"; finish FAIL; }

# 4. The routed block, extracted with R and C, simulated at 10 MHz, tt.
say "extraction (R+C) and ngspice ..."
mkdir -p "$out/sim"
mrc=0
bash "$src/checks/magic_sealed.sh" -g "$gds" "$src/flow/checks/magic_gds.tcl" "$out/sim" "$out/sim/extract.log" \
  WCL_TOP="$top" WCL_MODE=rcx WCL_OUT=. || mrc=$?
if [ $mrc != 0 ] || ! grep -q "EXTRACT_DONE $top rcx" "$out/sim/extract.log"; then
  verdict extracted_sim fail "Magic extraction failed, exit $mrc ($out/sim/extract.log)"; finish FAIL
fi
# An error line of Magic's (a net left out of the netlist) fails here, naming the nodes.
if ! xerr=$(bash "$src/checks/extract_errors.sh" "$out/sim/extract.log"); then
  verdict extracted_sim fail "$(echo "$xerr" | sed 's/^ *//' | paste -sd ' ') ($out/sim/extract.log)"; finish FAIL
fi
# The seed: extracted_sim.py's default unless WCL_SIM_SEED names one; it is in the result line.
src_rc=0
(cd "$src/flow/checks" && python3 extracted_sim.py --spec "$spec/lab.txt" --src "$src" \
  --netlist "$out/sim/${top}_rcx.spice" --depth "$depth" --work "$out/sim/run" ${WCL_SIM_SEED:+--seed "$WCL_SIM_SEED"}) \
  > "$out/sim/extracted_sim.txt" 2>&1 || src_rc=$?
res=$(tail -n 1 "$out/sim/extracted_sim.txt")
if [ $src_rc = 0 ] && [[ $res == "EXTRACTED_SIM mismatches 0 "* ]]; then verdict extracted_sim pass "${res#EXTRACTED_SIM }"
else verdict extracted_sim fail "exit $src_rc: $res"; finish FAIL; fi

# 5. Score: the routed core area against the reference's.
core=$(sed -n 's/^core area *: .* = \([0-9.]*\) um2.*/\1/p' "$summ")
score=$(awk -v c="$core" -v r="$ref_core" 'BEGIN { if (r > 0) printf "%.2f", c / r }')
[ -n "$score" ] || { verdict score fail "no reference_core_um2 in $spec/lab.txt"; finish FAIL; }
finish PASS "$score (routed core $core um2, reference $ref_core um2)"
