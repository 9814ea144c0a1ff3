#!/usr/bin/env bash
# The kit XOR must be able to fail: comparing a kit cell against its own library must find
# it equal (exit 1); comparing our inverter must not.
set -euo pipefail
src=$1; kits=$2; . "$src/tests/damage/lib.sh"
hs_gds=${kits#*,}
expect_caught "sky130_fd_sc_hs__inv_1 against its own library" "equal 1" \
  klayout -b -r "$src/checks/kit_xor.py" -rd ours="$hs_gds" -rd cells=sky130_fd_sc_hs__inv_1 -rd kits="$kits"
exit $verdicts
