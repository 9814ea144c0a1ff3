#!/usr/bin/env bash
# The core (the extent of the placement rows) and the die of a routed DEF, in um:
#   core_area.sh FINAL.def SITES.lef   ->   "W x H um = A um2 (die W x H um)"
# The row height is the rows' site height in the LEF; nothing is read from the design config,
# so a core sized by utilization is measured as routed.
set -euo pipefail
def=$1; lef=$2
awk -v lef="$lef" '
  BEGIN { while ((getline l < lef) > 0) { n = split(l, t); if (t[1] == "SITE") s = t[2];
          if (t[1] == "SIZE" && s != "") { h[s] = t[4]; s = "" } } }
  $1 == "UNITS" && $2 == "DISTANCE" { u = $4 }
  $1 == "DIEAREA" { dw = ($7 - $3) / u; dh = ($8 - $4) / u }
  $1 == "ROW" { x0 = $4 / u; y0 = $5 / u; x1 = x0 + $8 * $12 / u; y1 = y0 + h[$3] + 0;
    if (!rows || x0 < minx) minx = x0; if (!rows || y0 < miny) miny = y0;
    if (x1 > maxx) maxx = x1; if (y1 > maxy) maxy = y1; rows++ }
  END { if (!rows || !u) { print "core_area: no rows or units in the DEF" > "/dev/stderr"; exit 1 }
        printf "%.2f x %.2f um = %.1f um2 (die %.2f x %.2f um)\n", maxx - minx, maxy - miny,
          (maxx - minx) * (maxy - miny), dw, dh }' "$def"
