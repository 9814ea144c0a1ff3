#!/usr/bin/env bash
# A check run on a damaged input must fail for the stated reason: exit 1 and a line matching
# PATTERN (not a crash, not a pass). expect_caught of tests/damage/lib.sh, as one command.
#   expect_caught.sh NAME PATTERN CMD...
set -euo pipefail
. "$(dirname "$(realpath "$0")")/damage/lib.sh"
expect_caught "$@"
exit $verdicts
