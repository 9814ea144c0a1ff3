#!/usr/bin/env bash
# A bench session (adiabatic_bench --point, what make corners and make sweep run) gives at
# each point exactly the numbers of a run of its own: the lab-1 schematic at 1.8 V 10 MHz
# 27 C and at 1.2 V 1 MHz 100 C (every supply scaled), in one session and in two runs, every
# printed cycle energy and hold voltage equal. The comparison must reject a copy of the
# session's output with one energy changed in its last digit.
#   session_equals_runs.sh ADIABATIC_BENCH SRC WORKDIR
set -euo pipefail
bin=$1; src=$2; work=$3
rm -rf "$work"; mkdir -p "$work"
bench=("$bin" --netlist "$src/tests/cases/lab1_wcs_buf/wcl__wcs_buf_1.cdl" --subckt wcl__wcs_buf_1 --in A:A_B
       --out OUT:OUT_B --pc PC --dc VGND=0 --dc VNB=0 --corner tt --load 10e-15)
"${bench[@]}" --dc VPWR=1.8 --dc VPB=1.8 --work "$work/run1" > "$work/run1.txt"
"${bench[@]}" --dc VPWR=1.2 --dc VPB=1.2 --vdd 1.2 --freq 1e6 --temp 100 --work "$work/run2" > "$work/run2.txt"
"${bench[@]}" --dc VPWR=1.8 --dc VPB=1.8 --point 1.8:10e6:27 --point 1.2:1e6:100 --work "$work/session" \
  > "$work/session.txt"
# The runs' rows (header lines carry the ngspice time, which differs) in order.
rows() { sed '/^#/d' "$@"; }
same() { cmp -s <(rows "$work/run1.txt" "$work/run2.txt") <(rows "$1"); }
n=$(awk '/^[0-9]/ { n++ } END { print n + 0 }' "$work/session.txt")
[ "$n" -gt 0 ] || { echo "FAIL: the session printed no cycle row"; exit 1; }
if same "$work/session.txt"; then echo "session equals runs: $n cycle rows equal"
else
  # diff's exit 1 is known here (they differ); its lines are shown, the verdict is below.
  diff <(rows "$work/run1.txt" "$work/run2.txt") <(rows "$work/session.txt") > "$work/session.diff" || :
  sed -n 1,10p "$work/session.diff"; echo "FAIL: session differs from runs"; exit 1
fi
awk '!done && /^[0-9]+ / { $4 = sprintf("%.5f", $4 + 0.00001); done = 1 } { print }' "$work/session.txt" > "$work/session_damaged.txt"
if same "$work/session_damaged.txt"; then echo "MISSED a session output with one energy changed"; exit 1; fi
echo "CAUGHT a session output with one energy changed"
