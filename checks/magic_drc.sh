#!/usr/bin/env bash
# Magic DRC, drc(full) style.   magic_drc.sh CELL MAGDIR LOG
# Prints "MAGIC_DRC <cell> <count>" and the rules hit; exit 0 only for a loaded,
# non-empty cell with zero errors, 1 for errors, 2 when the check could not run.
set -euo pipefail
cell=$1; magdir=$(realpath "$2"); log=$(realpath -m "$3")
here=$(dirname "$(realpath "$0")")
rc="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/magic/sky130A.magicrc"
command -v magic >/dev/null || { echo "magic_drc: magic not on PATH" >&2; exit 2; }
[ -f "$rc" ] || { echo "magic_drc: $rc not found" >&2; exit 2; }
[ -f "$magdir/$cell.mag" ] || { echo "magic_drc: no layout $magdir/$cell.mag" >&2; exit 2; }
mkdir -p "$(dirname "$log")"
bash "$here/magic_sealed.sh" -m "$magdir" "$here/drc.tcl" "$(dirname "$log")" "$log" WCL_CELL="$cell" || true
line=$(grep "^MAGIC_DRC " "$log" || true)
if [ -z "$line" ]; then
  echo "magic_drc: DRC of $cell did not run:" >&2; grep -E "MAGIC_ERROR|rror" "$log" >&2 || tail -5 "$log" >&2
  exit 2
fi
echo "$line"
grep "^WHY " "$log" | sed 's/^/  /' || true
[ "$(echo "$line" | awk '{print $3}')" = "0" ]
