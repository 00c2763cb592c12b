#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# unseen_gate.sh  unseen-point gate on one committed table, in ngspice
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
work=build/test/unseen_gate
rm -rf "$work"
mkdir -p "$work"
failures=0

check() {
  local what=$1
  shift
  if "$@"; then echo "pass: $what"; else echo "FAIL: $what"; failures=$((failures + 1)); fi
}

# dfxtp_1's hold fall table, the one nearest its bound at the checked midpoints
flags=(-corner tt -kind extracted -cells dfxtp_1 -liberty liberty/tt -results "$work/unseen" -jobs hold_fall)
bash extract/cell.sh dfxtp_1 "$work/dfxtp_1.spice" > "$work/extract.out" 2>&1
check "netlist extracted" test -s "$work/dfxtp_1.spice"
"$SNEAKPULSE" flow/unseen_jobs.tcl "${flags[@]}" -netlist_dir "$work" -run_root "$work/run" \
  -out "$work/unseen.mk" > "$work/jobs.out" 2>&1
check "one job listed" test "$(grep -c "^$work/unseen/dfxtp_1/unseen_hold_fall.tcl:" "$work/unseen.mk")" -eq 1
make -f "$work/unseen.mk" SNEAKPULSE="$SNEAKPULSE" all > "$work/make.out" 2>&1
check "job ran" test -s "$work/unseen/dfxtp_1/unseen_hold_fall.tcl"

"$SNEAKPULSE" flow/check_unseen.tcl "${flags[@]}" > "$work/report.out" 2>&1
status=$?
cat "$work/report.out"
check "report passes" test "$status" -eq 0
check "table passes" grep -qE '^dfxtp_1 +hold +fall +5 +[-+][0-2]\.[0-9]{3}  .* PASS$' "$work/report.out"

# Two runs decide each point, six more give the error, one reference a related slew
transients=$(awk '$1 == "transients" { print $2 }' "$work/unseen/dfxtp_1/unseen_hold_fall.tcl")
check "about 9 transients a point ($transients)" test "${transients:-0}" -ge 40 -a "${transients:-0}" -le 60

[ "$failures" -eq 0 ] || { cat "$work"/*.out; exit 1; }
