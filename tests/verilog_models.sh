#!/usr/bin/env bash
# Every cell's behavioural model and blackbox compile in Icarus, and the models compute what
# the cell's name says: a small testbench drives each logic cell through all inputs.
set -euo pipefail
src=$1; work=$2
mkdir -p "$work"; cd "$work"
rm -f tb  # never run a bench left from an earlier run
fail=0
for v in "$src"/cells/*/*.v; do
  iverilog -g2012 -o /dev/null "$v" 2> err.txt || { echo "BAD compile $v"; cat err.txt; fail=1; }
done
cat > tb.v <<'TB'
`timescale 1ns/1ps
module tb;
  reg A; wire yi, yb, hi, lo;
  wcl__inv_1 i (.A(A), .Y(yi), .VPWR(), .VGND(), .VPB(), .VNB());
  wcl__buf_1 b (.A(A), .Y(yb), .VPWR(), .VGND(), .VPB(), .VNB());
  wcl__tieh_1 h (.HI(hi), .VPWR(), .VGND(), .VPB(), .VNB());
  wcl__tiel_1 l (.LO(lo), .VPWR(), .VGND(), .VPB(), .VNB());
  integer bad = 0;
  initial begin
    A = 0; #10; if (yi !== 1 || yb !== 0) bad = bad + 1;
    A = 1; #10; if (yi !== 0 || yb !== 1) bad = bad + 1;
    if (hi !== 1 || lo !== 0) bad = bad + 1;
    $display("VERILOG_MODELS mismatches %0d", bad);
    $finish;
  end
endmodule
TB
# Icarus' "Choosing typ" notes are expected; any other line it prints is shown.
rc=0; iverilog -g2012 -o tb tb.v "$src"/cells/wcl__{inv,buf,tieh,tiel}_1/wcl__*_1.v > tb_compile.txt 2>&1 || rc=$?
sed '/Choosing typ/d' tb_compile.txt
[ $rc = 0 ] || { echo "BAD compile of the testbench (exit $rc)"; exit 1; }
rc=0; out=$(vvp -n tb) || rc=$?; echo "$out"
[ $rc = 0 ] && grep -q "VERILOG_MODELS mismatches 0" <<< "$out" || { echo "BAD testbench (vvp exit $rc)"; fail=1; }
exit $fail
