#!/usr/bin/env bash
# Installs what the project needs beyond the machine's tools; safe to run again.
set -euo pipefail

need_apt=()
[ -f /usr/include/gtest/gtest.h ] || need_apt+=(libgtest-dev)
[ -f /usr/include/boost/polygon/polygon.hpp ] || need_apt+=(libboost-dev)
command -v cmake >/dev/null || need_apt+=(cmake)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "deps: installing ${need_apt[*]}"
  SUDO=""; [ "$(id -u)" -eq 0 ] || SUDO=sudo
  $SUDO apt-get update -qq >/dev/null
  DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq "${need_apt[@]}" >/dev/null
fi

# The sign-off tools are used where they lie; a missing one is an error, never a skip.
missing=0
for t in magic netgen klayout ngspice iverilog magick; do  # magick: make sweep's plot (SVG to PNG)
  command -v "$t" >/dev/null || { echo "deps: required tool '$t' not on PATH" >&2; missing=1; }
done
for f in "${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/magic/sky130A.magicrc" \
         "${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/netgen/sky130A_setup.tcl" \
         "${PDK_ROOT:-/nonexistent}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"; do
  [ -f "$f" ] || { echo "deps: kit file not found: $f (is PDK_ROOT set?)" >&2; missing=1; }
done
exit $missing
