#!/usr/bin/env bash
# The verdict of a netgen LVS report, the one rule every LVS of the project uses (cells, lab
# candidates, routed blocks). Circuit 1 must be the layout and circuit 2 the schematic, as in
# every call here.
#   lvs_report.sh REPORT   -> exit 0: "match" and nothing else wrong; exit 1: one reason a line;
#                             exit 2: no report, or netgen did not reach a final result
# A match is "Final result: Circuits match uniquely." with no property error (netgen prints
# that same final line when W, L or the count M of merged parallel devices differ, and says so
# only in "Netlists match uniquely with property errors." and "Property errors were found.")
# and no pin that failed to match. Reasons name the device, property and values, the pin, or
# the device classes whose counts differ.
set -uo pipefail
report=${1:?usage: lvs_report.sh REPORT}
[ -s "$report" ] || { echo "netgen wrote no report ($report)"; exit 2; }
grep -q "^Final result:" "$report" || { echo "netgen reached no final result ($report)"; exit 2; }
awk '
  function trim(s) { gsub(/^[ \t]+|[ \t]+$/, "", s); return s }
  function say(s) { if (!(s in seen)) { seen[s] = 1; reasons[++n] = s } }
  function pin(s) { if (!(s in pseen)) { pseen[s] = 1; pins[++np] = s } }
  # Side-by-side tables: "left | right"; which table a line belongs to is the last heading seen.
  /^Subcircuit summary:/ { table = "summary"; props = 0; next }
  /^Subcircuit pins:/ { table = "pins"; props = 0; next }
  /^(NET|DEVICE) mismatches:/ { table = "" }
  /^-+$/ { next }
  /^Netlists do not match/ { say("netlists do not match"); table = ""; next }
  /with property errors\./ { props = 1; table = ""; next }
  props && /^$/ { props = 0; next }
  props && / vs\. .*:$/ { pair = $0; sub(/:$/, "", pair); split(pair, d, / vs\. /); next }
  props && /^ [^ ]+ circuit1: .* circuit2: / {
    # " l circuit1: 0.18   circuit2: 0.15   (delta=18.2%, cutoff=1%)"
    match($0, /\(.*\)/); why = substr($0, RSTART, RLENGTH)
    name = $1; a = $3; b = $5
    what = (name == "M") ? "M (the number of parallel devices merged)" : name
    say("property error: layout " d[1] " vs. schematic " d[2] ": " what " " a " in the layout, " b " in the schematic " why)
    next
  }
  props { say("property error: " trim($0)); next }
  /Property errors were found\./ { anyprop = 1; next }
  /failed pin matching/ { f = trim($0); sub(/^Final result: */, "", f); pinfail = "pin matching failed (netgen: " f ")"; next }
  table != "" && index($0, "|") {
    l = trim(substr($0, 1, index($0, "|") - 1)); r = trim(substr($0, index($0, "|") + 1))
    if (l ~ /^Circuit 1:/) next
    if (table == "pins" && (l ~ /^\(no/ || r ~ /^\(no/ || index(l r, "**Mismatch**"))) {
      gsub(/ *\*\*Mismatch\*\*/, "", l); gsub(/ *\*\*Mismatch\*\*/, "", r)
      pin("pin mismatch: layout " l ", schematic " r)
    } else if (table == "summary" && index(l r, "**Mismatch**")) {
      gsub(/ *\*\*Mismatch\*\*/, "", l); gsub(/ *\*\*Mismatch\*\*/, "", r)
      say("count differs: layout " l ", schematic " r)
    }
    next
  }
  /^Final result:/ { final = trim($0) }
  END {
    # The pin failure first, then the pins that did not match, after the other reasons.
    if (pinfail != "") say(pinfail)
    if (np && pinfail == "") say("pins differ")
    for (i = 1; i <= np; ++i) say(pins[i])
    if (anyprop && !n) say("property errors (netgen gave no detail)")
    if (final != "Final result: Circuits match uniquely." && !n) say(final)
    if (!n) { print "match"; exit 0 }
    for (i = 1; i <= n; ++i) print reasons[i]
    exit 1
  }
' "$report"
