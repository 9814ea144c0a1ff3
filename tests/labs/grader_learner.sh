#!/usr/bin/env bash
# What a new learner met in the grader, one mode per CTest entry; each mode fails on the old
# grader and passes on the fixed one.
#   grader_learner.sh MODE GRADE SRC CELLS_MAG DAMAGE WORK
# MODE: name | noscore | drc | markdown | help | progress | picture. CELLS_MAG: gen_cells' mag
# folder (the lab-1 reference layout); DAMAGE: make_mutants' folder (an LVS mismatch).
set -uo pipefail
mode=$1; grade=$2; src=$3; mag=$4; damage=$5; work=$6
ref=$mag/wcl__wcs_buf_1.mag
rm -rf "$work"; mkdir -p "$work"
[ -f "$ref" ] || { echo "no reference layout at $ref"; exit 1; }
fail=0
say() { if [ "$1" = ok ]; then echo "ok    $2"; else echo "WRONG $2"; fail=1; fi; }
expect() { if eval "$2"; then say ok "$1"; else say wrong "$1"; fi; }  # expect "what" "shell test"
# run NAME CANDIDATE [ARGS]: grades into $work/NAME.{out,err,rc}; sets $dir to the run folder.
run() {
  local name=$1 cand=$2; shift 2
  "$grade" --lab 1 --candidate "$cand" "$@" > "$work/$name.out" 2> "$work/$name.err"; echo $? > "$work/$name.rc"
  dir=$(sed -n 's/^report: \(.*\)\/report\.md$/\1/p' "$work/$name.out")
  [ -n "$dir" ] && [ -f "$dir/report.json" ] || { say wrong "$name: no report written"; cat "$work/$name.err"; exit 1; }
  echo "graded $cand: exit $(cat "$work/$name.rc"), $dir"
}
# jq-free reading of report.json: python prints the expression's value.
js() { python3 -c "import json,sys; r=json.load(open(sys.argv[1])); c={v['name']: v for v in r['checks']}; print($1)" "$dir/report.json"; }

case $mode in
name)  # a misnamed .mag fails at once with the rename to do, and no other check runs
  cp "$ref" "$work/renamed_buf.mag"
  run name "$work/renamed_buf.mag"
  msg="the candidate's file and cell must be named wcl__wcs_buf_1 (rename renamed_buf.mag to wcl__wcs_buf_1.mag)"
  expect "exit 1 (a check failed)" '[ "$(cat $work/name.rc)" = 1 ]'
  expect "the message in the printed report" 'grep -qF "$msg" "$work/name.out"'
  expect "cell name check failed with it" '[ "$(js "c[\"cell name\"][\"pass\"], c[\"cell name\"][\"evidence\"]")" = "False $msg" ]'
  expect "no other check ran" '[ "$(js "sum(v[\"ran\"] for v in r[\"checks\"])")" = 1 ]'
  # At once: the name check's start and end are its only progress lines (no layout read, no DRC,
  # LVS, extraction or bench started), and the run folder holds only the report.
  expect "failed at once: 2 progress lines, the name check's start and end" \
    '[ "$(grep -c "^grade: " "$work/name.err")" = 2 ] && grep -qx "grade: start cell name" "$work/name.err" && grep -q "^grade: done  cell name: FAIL" "$work/name.err"'
  expect "failed at once: the run folder holds the report alone" '[ "$(ls -A "$dir" | sort | tr "\n" " ")" = "report.json report.md " ]'
  expect "the report names the cell and the spec's cell" \
    'grep -q "^Cell \`renamed_buf\`, not graded: the spec.s cell is \`wcl__wcs_buf_1\`" "$dir/report.md"'
  expect "the report states the naming rule" 'grep -q "must be named as the spec.s cell, \`wcl__wcs_buf_1.mag\`" "$dir/report.md"'
  expect "grade --help states the naming rule" 'grep -q "must be named as the spec.s cell" <<< "$("$grade" --help)"'
  ;;
noscore)  # an unreadable layout: FAIL first, no area score anywhere
  mkdir -p "$work/truncated"; head -n 40 "$ref" > "$work/truncated/wcl__wcs_buf_1.mag"
  run noscore "$work/truncated/wcl__wcs_buf_1.mag"
  expect "exit 1" '[ "$(cat $work/noscore.rc)" = 1 ]'
  expect "read layout failed" '[ "$(js "c[\"read layout\"][\"pass\"]")" = False ]'
  expect "printed summary starts with FAIL" '[[ $(sed -n 1p "$work/noscore.out") == "# FAIL"* ]]'
  expect "report.md starts with FAIL" '[[ $(sed -n 1p "$dir/report.md") == "# FAIL"* ]]'
  expect "report.md shows no score" '! grep -qiE "score [0-9]" "$dir/report.md"'
  expect "report.md says it is not scored" 'grep -q "^Area: no score" "$dir/report.md"'
  expect "report.json has no area score" '[ "$(js "r[\"area_score\"]")" = None ]'
  expect "report.json names the graded cell" '[ "$(js "r[\"cell\"]")" = wcl__wcs_buf_1 ]'
  ;;
drc)  # a 0.05 um met2 square at (2.00, 1.50) um of the candidate: both DRCs must say so there
  mkdir -p "$work/drc"
  sed 's/^<< labels >>$/<< metal2 >>\nrect 400 300 410 310\n<< labels >>/' "$ref" > "$work/drc/wcl__wcs_buf_1.mag"
  grep -q "^rect 400 300 410 310$" "$work/drc/wcl__wcs_buf_1.mag" || { echo "could not add the met2 square"; exit 1; }
  run drc "$work/drc/wcl__wcs_buf_1.mag" --corners tt
  magic=$(js 'c["Magic DRC (between taps)"]["evidence"]'); klay=$(js 'c["KLayout DRC (between taps)"]["evidence"]')
  echo "Magic:   $magic"; echo "KLayout: $klay"
  expect "exit 1" '[ "$(cat $work/drc.rc)" = 1 ]'
  expect "Magic names met2.6 at the square, in um" '[[ $magic == *"(met2.6) (1): first at (2, 1.5)-(2.05, 1.55) um"* ]]'
  expect "Magic no longer in 5 nm units" '[[ $magic != *"5 nm"* && $magic != *2.48* ]]'
  expect "KLayout names m2.6 at the square, in um" '[[ $klay == *"m2.6 (1): first at polygon: (2,1.5;2,1.55;2.05,1.55;2.05,1.5) um"* ]]'
  expect "both say the coordinates are the candidate's" '[[ $magic == *"candidate"* && $klay == *"candidate"* ]]'
  ;;
markdown)  # compiler output and LVS evidence in report.md: table intact, once, relative paths
  printf '#include "core/cell.hpp"\n// a | in the code and in the compiler'"'"'s output\nvoid draw_candidate(wcl::Cell& c) { c.add(|x| ; }\n' > "$work/broken_gen.cpp"
  run gen "$work/broken_gen.cpp"
  gen_dir=$dir
  expect "compile failure is a failed read layout" '[ "$(js "c[\"read layout\"][\"pass\"]")" = False ]'
  expect "compiler output in a fenced block below the table" \
    'awk "/^\`\`\`/{f=!f; next} f && /error:/ {found=1} END {exit !found}" "$dir/report.md"'
  mkdir -p "$work/no_n5"; cp "$damage/lab1_wcs_buf/dmg_lab1_no_n5.mag" "$work/no_n5/wcl__wcs_buf_1.mag" || exit 1
  run lvs "$work/no_n5/wcl__wcs_buf_1.mag" --corners tt
  lvs=$(js 'c["LVS against the spec'"'"'s schematic"]["evidence"]'); echo "LVS: $lvs"
  expect "LVS failed" '[ "$(js "c[\"LVS against the spec'"'"'s schematic\"][\"pass\"]")" = False ]'
  expect "LVS verdict line given once" '[ "$(grep -o "LVS wcl__wcs_buf_1 MISMATCH" <<< "$lvs" | wc -l)" = 1 ]'
  for d in "$gen_dir" "$dir"; do
    # Every row of the checks table has its 5 column bars; an unescaped | in evidence (compiler, netgen) adds more.
    # The checks table only: from its header to the first blank line (the balance and energy
    # tables below it have other widths and also start rows with numbers).
    bad=$(awk '/^\| # \| check \|/{t=1} t && /^$/{exit} t' "$d/report.md" | grep -E '^\| ([0-9]+|#) \|' |
          sed 's/\\|//g' | awk -F'|' 'NF != 6' | head -3)
    rows=$(awk '/^\| # \| check \|/{t=1} t && /^$/{exit} t' "$d/report.md" | grep -cE '^\| [0-9]+ \|')
    expect "the checks table of $(basename "$d")/report.md has its 11 rows" '[ "$rows" = 11 ]'
    expect "every checks-table row of $(basename "$d")/report.md has 4 columns" '[ -z "$bad" ] || { echo "$bad"; false; }'
    expect "no absolute path in $(basename "$d")/report.*" \
      '! grep -lF -e "$d" -e "$src/" -e "$(realpath "$work")/" "$d/report.md" "$d/report.json"'
  done
  expect "LVS points at its report relative to the run folder" '[[ $lvs == *"(see lvs/lvs.report)"* ]]'
  ;;
help)  # --help: usage, options, exit codes, exit 0; an unknown option: usage, exit 2
  out=$("$grade" --help 2>/dev/null); rc=$?
  expect "--help exits 0" '[ $rc = 0 ]'
  for w in "usage: grade" "--candidate" "--corners" "--gate" "exit codes" "0  every check passed" \
           "1  a check failed" "2  bad usage"; do
    expect "--help says '$w'" 'grep -qF -- "$w" <<< "$out"'
  done
  err=$("$grade" --no-such-option 2>&1 >/dev/null); rc=$?
  expect "an unknown option exits 2" '[ $rc = 2 ]'
  expect "an unknown option prints the usage" 'grep -q "^usage: grade" <<< "$err" && grep -q "no-such-option" <<< "$err"'
  "$grade" --lab 1 --candidate > /dev/null 2>&1; rc=$?
  expect "a missing value exits 2" '[ $rc = 2 ]'
  ;;
progress)  # each check printed as it starts and ends, in the order the grader runs them, as it runs
  # The grade writes its run folder under its own build folder; each progress line is stamped,
  # as it arrives, with the number of files the grade has written so far (an event count, not a
  # time): lines printed as the checks run see the folder grow, lines held back to the end would
  # all see its final size.
  mkdir -p "$work/b"
  "$grade" --lab 1 --candidate reference --corners tt --build "$work/b" 2>&1 > "$work/progress.out" \
    | while IFS= read -r l; do printf '%s\t%s\n' "$(find "$work/b" -type f | wc -l)" "$l"; done > "$work/progress.events"
  echo "${PIPESTATUS[0]}" > "$work/progress.rc"
  cut -f2- "$work/progress.events" > "$work/progress.err"
  dir=$(sed -n 's/^report: \(.*\)\/report\.md$/\1/p' "$work/progress.out")
  [ -n "$dir" ] && [ -f "$dir/report.json" ] || { say wrong "progress: no report written"; cat "$work/progress.err"; exit 1; }
  expect "exit 0 (the reference passes)" '[ "$(cat $work/progress.rc)" = 0 ]'
  cat "$work/progress.events"
  final=$(find "$work/b" -type f | wc -l)
  # streamed EVENTS: counts never fall, the first line saw fewer files than the last, and the
  # lines saw at least 4 different counts (the DRCs, LVS, the extraction and the bench between).
  streamed() {
    awk -F'\t' 'NR == 1 {first = $1} $1 < prev {down = 1} {prev = $1} END {exit !(NR > 0 && first < prev && !down)}' "$1" &&
      [ "$(cut -f1 "$1" | sort -u | wc -l)" -ge 4 ]
  }
  expect "lines arrive as the grade runs (file counts rise over them, never fall)" 'streamed "$work/progress.events"'
  awk -F'\t' -v f="$final" '{print f "\t" $2}' "$work/progress.events" > "$work/held.events"
  expect "a copy with every line held back to the end (all at the final count) is rejected" '! streamed "$work/held.events"'
  # Counted and ordered against the report's checks (progress_order.py), never timed.
  expect "progress lines: one start and one end per check, in the checks' order" \
    'python3 "$src/tests/labs/progress_order.py" "$work/progress.err" "$dir/report.json"'
  expect "the bench is announced" 'grep -qx "grade: start bench tt (energy and functional sampling)" "$work/progress.err"'
  # The order check can fail: devices announced first, and the bench's end line lost.
  { grep -x "grade: start devices" "$work/progress.err"; grep -vx "grade: start devices" "$work/progress.err"; } > "$work/moved.err"
  sed '$d' "$work/progress.err" > "$work/short.err"
  for d in moved short; do
    expect "a copy with $([ $d = moved ] && echo "devices started first" || echo "the last line lost") is rejected" \
      'python3 "$src/tests/labs/progress_order.py" "$work/$d.err" "$dir/report.json" > "$work/$d.check"; [ $? = 1 ] && grep -m1 ^WRONG "$work/$d.check" | sed "s/^WRONG /  its checker: /"'
  done
  ;;
picture)  # candidate.png in the run folder, linked from report.md
  mkdir -p "$work/pic"; cp "$ref" "$work/pic/wcl__wcs_buf_1.mag"
  run picture "$work/pic/wcl__wcs_buf_1.mag" --corners tt
  expect "candidate.png is a PNG" '[ "$(head -c 8 "$dir/candidate.png" | od -An -tx1 | tr -d " ")" = 89504e470d0a1a0a ]'
  w=$(python3 -c "import struct,sys; print(struct.unpack('>I', open(sys.argv[1],'rb').read()[16:20])[0])" "$dir/candidate.png")
  expect "candidate.png is a picture, $w px wide" '[ "$w" -ge 200 ]'
  expect "report.md links it" 'grep -qF "![wcl__wcs_buf_1](candidate.png)" "$dir/report.md"'
  expect "report.json names it" '[ "$(js "r[\"picture\"]")" = candidate.png ]'
  ;;
*) echo "unknown mode $mode"; exit 2 ;;
esac
exit $fail
