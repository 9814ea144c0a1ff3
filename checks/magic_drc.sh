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
rc=0
bash "$here/magic_sealed.sh" -m "$magdir" "$here/drc.tcl" "$(dirname "$log")" "$log" WCL_CELL="$cell" || rc=$?
line=$(awk '/^MAGIC_DRC / { print; exit }' "$log")
if [ $rc != 0 ] || [ -z "$line" ]; then
  echo "magic_drc: DRC of $cell did not run (Magic exit $rc):" >&2; grep -E "MAGIC_ERROR|rror" "$log" >&2 || tail -5 "$log" >&2
  exit 2
fi
echo "$line"
sed -n 's/^WHY /  WHY /p' "$log"
[ "$(awk '{print $3}' <<< "$line")" = "0" ]
