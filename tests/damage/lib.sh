# Shared by the damage tests: run a check on the original and on its damaged copy in the
# same run; the original must pass and the copy must fail for the stated reason.
#   expect_pass NAME CMD...           expect_caught NAME PATTERN CMD...
# The check's exit status is captured, never lost (the callers run under set -euo pipefail),
# and its output is searched as a string, not through a pipe the search could close early.
verdicts=0
expect_pass() {
  local name=$1; shift
  local out rc=0; out=$("$@" 2>&1) || rc=$?
  if [ $rc -eq 0 ]; then echo "PASS   original $name: $(sed -n 1p <<< "$out")"
  else echo "WRONG  original $name should pass (rc $rc):"; sed -n 1,8p <<< "$out"; verdicts=1; fi
}
expect_caught() {
  local name=$1 pattern=$2; shift 2
  local out rc=0; out=$("$@" 2>&1) || rc=$?
  if [ $rc -eq 1 ] && grep -qE "$pattern" <<< "$out"; then
    echo "CAUGHT damaged $name: $(grep -m1 -E "$pattern" <<< "$out" | sed 's/^ *//')"
  else echo "MISSED damaged $name (rc $rc, wanted 1 and /$pattern/):"; sed -n 1,8p <<< "$out"; verdicts=1; fi
}
