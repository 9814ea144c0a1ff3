#!/usr/bin/env bash
# The same layout must give the same netlists whatever folder and environment Magic runs
# from. Two copies of the extraction sources (checks/, cells/, tests/cases/ whose CDL the cells link to) and of the
# generated layouts, at paths of very different length, extract every cell: one from a bare
# environment, the other from this one padded with 8 KB of variables. Every R+C (or C)
# netlist Magic writes, its sorted copy and the LVS netlist must be byte-identical.
#   extract_two_clones.sh SRC CELLS WORK EXTRACT_BIN [--unsealed] [CELL...]
# --unsealed runs the damaged copy: both clones' magic_sealed.sh replaced by a direct Magic
# call in the caller's folder and environment (what extraction did before it was sealed).
# Prints SAME/DIFFERENT per netlist; exit 0 when all are the same, 1 when any differs, 2
# when a run failed.
set -euo pipefail
src=$(realpath "$1"); cells=$(realpath "$2"); work=$(realpath -m "$3"); bin=$(realpath "$4"); shift 4
unsealed=0; [ "${1:-}" = --unsealed ] && { unsealed=1; shift; }
list=("$@")
[ ${#list[@]} -gt 0 ] || mapfile -t list < <(cd "$src/cells" && ls -d wcl__* )
[ ${#list[@]} -gt 0 ] || { echo "extract_two_clones: no cells in $src/cells" >&2; exit 2; }

# b lies at least 250 characters below the build folder, so its file names pass 256 characters
# whatever the checkout's own path (netgen once wrote no report past that; checks/lvs.sh).
long=$(printf 'c%.0s' {1..120})
clones=("$work/a" "$work/$long/$long/deeper/still/b")
rm -rf "$work"

make_clone() {
  local root=$1
  mkdir -p "$root/tests" "$root/build"
  cp -r "$src/checks" "$src/cells" "$root/"
  cp -r "$src/tests/cases" "$root/tests/"
  cp -r "$cells" "$root/build/cells"
  if [ $unsealed = 1 ]; then
    cat > "$root/checks/magic_sealed.sh" <<'DAMAGED'
#!/usr/bin/env bash
# Damaged copy: Magic in the caller's folder and environment, as before sealing.
magdir= gds=
while getopts "m:g:" o; do case $o in m) magdir=$(realpath "$OPTARG") ;; g) gds=$(realpath "$OPTARG") ;; esac; done
shift $((OPTIND - 1)); script=$(realpath "$1"); outdir=$(realpath -m "$2"); log=$(realpath -m "$3"); shift 3
mkdir -p "$outdir"; cd "$outdir"
env WCL_MAGDIR="$magdir" WCL_GDS="$gds" "$@" setarch -R magic -dnull -noconsole \
  -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" "$script" > "$log" 2>&1
DAMAGED
  fi
}

# extract ROOT: every cell's R+C netlist (the benches' path) and LVS netlist (the sign-off's).
extract_all() {
  local root=$1 c
  "$bin" --mag "$root/build/cells/mag" --script "$root/checks/extract.tcl" --work "$root/build/x" "${list[@]}" \
    > "$root/build/extract.out" 2> "$root/build/extract.err" || return 1
  for c in "${list[@]}"; do
    bash "$root/checks/lvs_cell.sh" "$c" "$root/build/cells" "$root/build/lvs/$c" > "$root/build/lvs_$c.out" 2>&1 || return 1
  done
}

pad=$(head -c 8192 /dev/zero | tr '\0' p)
make_clone "${clones[0]}"; make_clone "${clones[1]}"
(cd "${clones[0]}" && env -i PATH="$PATH" HOME="$HOME" PDK_ROOT="$PDK_ROOT" bash -c \
  "env | wc -c > build/env_bytes; $(declare -p list bin); $(declare -f extract_all); extract_all ${clones[0]}") &
a=$!
(cd "${clones[1]}" && export WCL_PAD_1=$pad WCL_PAD_2=${pad:0:3001} && env | wc -c > build/env_bytes && extract_all "${clones[1]}") &
b=$!
ra=0 rb=0; wait $a || ra=$?; wait $b || rb=$?
for i in 0 1; do
  r=$([ $i = 0 ] && echo $ra || echo $rb)
  [ "$r" = 0 ] || { echo "extract_two_clones: extraction failed in ${clones[$i]}:"; cat "${clones[$i]}"/build/extract.err; \
    tail -n 3 "${clones[$i]}"/build/lvs_*.out; exit 2; }
done

status=0
echo "clone paths: ${#clones[0]} and ${#clones[1]} characters; environments: $(cat "${clones[0]}/build/env_bytes") and $(cat "${clones[1]}/build/env_bytes") bytes"
for c in "${list[@]}"; do
  mode=$(awk -v c="$c" '$1 == c {print $2}' "${clones[0]}/build/extract.out")
  lvsname=$c; [ -f "$src/tests/cases/lvs_bench/lvsb_$c.cdl" ] && lvsname=lvsb_$c
  for rel in "x/$c/${c}_$mode.spice" "x/$c/${c}_${mode}_sorted.spice" "lvs/$c/${lvsname}_lvs.spice"; do
    f0=${clones[0]}/build/$rel f1=${clones[1]}/build/$rel
    if [ ! -s "$f0" ] || [ ! -s "$f1" ]; then echo "MISSING   $rel"; status=2
    elif cmp -s "$f0" "$f1"; then echo "SAME      $rel"
    else echo "DIFFERENT $rel ($(diff "$f0" "$f1" | grep -c '^<') lines differ)"; [ $status = 2 ] || status=1; fi
  done
done
exit $status
