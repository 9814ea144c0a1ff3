#!/usr/bin/env bash
# Every tool answers -h/--help with its usage, options and exit codes and exits 0 without
# creating anything (gen_cells --help once made a folder named "--help"); an unknown option
# exits 2 with the usage on stderr; no arguments at all exits 2 saying what is missing.
#   help_and_usage.sh WORKDIR TOOL_BINARY...
set -euo pipefail
work=$1; shift
[ $# -gt 0 ] || { echo "help_and_usage: no tool binaries given" >&2; exit 2; }
rm -rf "$work"; mkdir -p "$work"
failed=0

# run NAME ARGS...: runs the tool in an empty folder of its own; sets rc, out, err, dir.
run() {
  local name=$1; shift
  dir="$work/$name"; out="$work/$name.out"; err="$work/$name.err"
  mkdir -p "$dir"
  rc=0; (cd "$dir" && "$bin" "$@" > "$out" 2> "$err") || rc=$?
}

for bin in "$@"; do
  bin=$(realpath "$bin"); tool=$(basename "$bin"); bad=0
  fail() { echo "FAIL: $tool $*"; bad=1; }
  [ -x "$bin" ] || { fail "is not an executable: $bin"; failed=1; continue; }
  # "--help OUT": a following argument must not be taken as an output folder.
  for args in "--help" "-h" "--help out"; do
    run "$tool.help.${args// /_}" $args
    [ "$rc" = 0 ] || fail "$args: exit $rc, wanted 0"
    grep -qi "usage" "$out" || fail "$args: stdout does not mention usage"
    grep -qi "exit" "$out" || fail "$args: stdout does not give the exit codes"
    [ ! -s "$err" ] || fail "$args: wrote on stderr: $(head -c 200 "$err")"
    [ -z "$(ls -A "$dir")" ] || fail "$args: wrote into its folder: $(ls -A "$dir" | tr '\n' ' ')"
  done
  run "$tool.unknown" --no-such-option
  [ "$rc" = 2 ] || fail "--no-such-option: exit $rc, wanted 2"
  grep -qi "usage" "$err" || fail "--no-such-option: no usage on stderr"
  grep -q -- "--no-such-option" "$err" || fail "--no-such-option: stderr does not name the option"
  [ ! -s "$out" ] || fail "--no-such-option: wrote on stdout"
  [ -z "$(ls -A "$dir")" ] || fail "--no-such-option: wrote into its folder"
  run "$tool.noargs"
  [ "$rc" = 2 ] || fail "without arguments: exit $rc, wanted 2"
  grep -qi "missing" "$err" || fail "without arguments: stderr does not say what is missing"
  grep -qi "usage" "$err" || fail "without arguments: no usage on stderr"
  [ -z "$(ls -A "$dir")" ] || fail "without arguments: wrote into its folder"
  if [ $bad = 0 ]; then echo "ok: $tool"; else failed=1; fi
done
if [ $failed = 0 ]; then echo "help_and_usage: PASS ($# tools)"; else echo "help_and_usage: FAILED"; fi
exit $failed
