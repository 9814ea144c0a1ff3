#!/usr/bin/env bash
# Runs a Magic script so that its result depends only on its inputs and the kit.
#   magic_sealed.sh [-m MAGDIR] [-g GDS] SCRIPT OUTDIR LOG [NAME=VALUE ...]
# Magic's extraction walks tables whose order follows heap addresses. Those move with
# everything Magic and Tcl copy onto the heap before the layout: the environment (Tcl's env
# array), the script's path, the layout folder's path, the run folder's path. A checkout at a
# longer path, or a shell with one more variable, gave the same capacitances on other sub-nodes.
# So every run gets: a run folder of fixed length under /tmp with copies of its inputs
# (MAGDIR's .mag files as mag/, GDS as in.gds, SCRIPT as run.tcl), an environment of only
# PATH (Magic's folder, /usr/bin, /bin), HOME, PDK_ROOT, the NAME=VALUE pairs and
# WCL_MAGDIR/WCL_GDS pointing at the copies, and fixed addresses (setarch -R). Magic runs in
# the folder's out/, whose files are then moved into OUTDIR; its output goes to LOG.
# Exit status: Magic's.
set -euo pipefail
magdir= gds=
while getopts "m:g:" o; do
  case $o in m) magdir=$(realpath "$OPTARG") ;; g) gds=$(realpath "$OPTARG") ;; *) exit 2 ;; esac
done
shift $((OPTIND - 1))
[ $# -ge 3 ] || { echo "usage: magic_sealed.sh [-m MAGDIR] [-g GDS] SCRIPT OUTDIR LOG [NAME=VALUE ...]" >&2; exit 2; }
script=$(realpath "$1"); outdir=$(realpath -m "$2"); log=$(realpath -m "$3"); shift 3
: "${PDK_ROOT:?PDK_ROOT is not set}"
magic=$(command -v magic) || { echo "magic_sealed: magic not on PATH" >&2; exit 2; }
command -v setarch > /dev/null || { echo "magic_sealed: setarch (util-linux) not found" >&2; exit 2; }
[ -f "$script" ] || { echo "magic_sealed: no script $script" >&2; exit 2; }
[ -z "$magdir" ] || [ -d "$magdir" ] || { echo "magic_sealed: no layout folder $magdir" >&2; exit 2; }
[ -z "$gds" ] || [ -f "$gds" ] || { echo "magic_sealed: no GDS $gds" >&2; exit 2; }
for kv in "$@"; do [[ $kv == WCL_*=* ]] || { echo "magic_sealed: '$kv' is not a WCL_NAME=VALUE pair" >&2; exit 2; }; done

# Always /tmp, not $TMPDIR: the run folder's path length must not depend on the caller.
stage=$(mktemp -d /tmp/wcl-magic.XXXXXXXX)
trap 'rm -rf "$stage"' EXIT
mkdir "$stage/out" "$stage/mag"
cp "$script" "$stage/run.tcl"
[ -z "$magdir" ] || { shopt -s nullglob; m=("$magdir"/*.mag); [ ${#m[@]} = 0 ] || cp -p "${m[@]}" "$stage/mag/"; }
[ -z "$gds" ] || cp "$gds" "$stage/in.gds"

mkdir -p "$outdir" "$(dirname "$log")"
rc=0
(cd "$stage/out" && env -i PATH="$(dirname "$magic"):/usr/bin:/bin" HOME="$stage" PDK_ROOT="$PDK_ROOT" \
  WCL_MAGDIR="$stage/mag" WCL_GDS="$([ -z "$gds" ] || echo "$stage/in.gds")" "$@" \
  setarch -R magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" ../run.tcl) \
  > "$log" 2>&1 || rc=$?
shopt -s dotglob nullglob
for f in "$stage"/out/*; do rm -rf "$outdir/$(basename "$f")"; mv "$f" "$outdir/"; done
exit $rc
