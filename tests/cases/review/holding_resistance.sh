#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# holding_resistance.sh  secant resistance of dfxtp_4's Q held low
# ----------------------------------------------------------------------------
# Run from the project root after make netlists CELLS=dfxtp_4
set -euo pipefail
run=build/review/holding_resistance
mkdir -p "$run"
cp "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/spinit" "$run/.spiceinit"
sed -e "s|@MODELS@|${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice|" \
    -e "s|@NETLIST@|$PWD/build/netlist/extracted/dfxtp_4.spice|" \
    tests/cases/review/holding_resistance.sp > "$run/deck.sp"
cd "$run" && ngspice -b deck.sp 2>&1 | grep -E '^(r|v)'
