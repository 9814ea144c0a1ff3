#!/usr/bin/env bash
# An error line in Magic's extraction log fails the extraction (checks/extract_errors.sh, read
# by char/extract.cpp for the grader, characterization and the labs table, and by the routed
# blocks' scripts). The damaged copy is a layout, not an edited log: lab 1's OUT label stretched
# past the end of its li1 (tests/damage/lab_extract_mutants.cpp), on which Magic's extresist
# prints "Couldn't find wire at ..." and "Error in extracting node OUT" and writes the netlist
# without OUT's resistor network. The reference extracts cleanly in the same run.
#   damage_extract_error.sh SRC DAMAGE CELLS WORK EXTRACT
set -u
src=$1; dmg=$2; cells=$3; work=$4; extract=$5; . "$src/tests/damage/lib.sh"
m=dmg_lab1_out_label_off
grep "^$m	" "$dmg/mutants.tsv" | cut -f3 | sed "s/^/damage: /"
x() { "$extract" --mag "$1" --script "$src/checks/extract.tcl" --work "$work" "$2"; }
expect_pass "wcl__wcs_buf_1 R+C extraction" x "$cells/mag" wcl__wcs_buf_1
expect_caught "$m R+C extraction" "R\+C extraction: .* on node\(s\) OUT: .*Error in extracting node OUT" \
  x "$dmg/lab1_wcs_buf" $m
# The same reader on the two logs, as the routed blocks' scripts call it.
errors() { bash "$src/checks/extract_errors.sh" "$work/$1/extract_$1_rcx.log"; }
expect_pass "wcl__wcs_buf_1 log" errors wcl__wcs_buf_1
expect_caught "$m log" "on node\(s\) OUT" errors $m
exit $verdicts
