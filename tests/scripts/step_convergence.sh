#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# step_convergence.sh  clock-to-Q of both flops at half the step
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
work=build/test/step_convergence
rm -rf "$work"
mkdir -p "$work"
failures=0

check() {
  local what=$1
  shift
  if "$@"; then echo "pass: $what"; else echo "FAIL: $what"; failures=$((failures + 1)); fi
}

cells="dfxtp_4 dfxtp_1"

# A third of the way in log through the first load interval, which differs
# between the two cells' kit grids
declare -A off_grid_load=([dfxtp_4]=0.0007375408 [dfxtp_1]=0.0006893718)
for cell in $cells; do
  (
    bash extract/cell.sh "$cell" "$work/$cell.spice" > "$work/$cell.extract.out" 2>&1 \
      && "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell "$cell" -job clock_to_q \
        -step_check_only 1 -netlist "$work/$cell.spice" -run_root "$work/run" \
        -out "$work/$cell.tcl" > "$work/$cell.out" 2>&1
  ) &
done
wait

# 7 slews at the smallest load, 2 at the largest, a midpoint and a point off
# the grid and its midpoints, by 4 tables, each within 0.5% or 0.1 ps of its
# half-step value
for cell in $cells; do
  result=$work/$cell.tcl
  check "$cell step check written" test -s "$result"
  check "$cell 44 figures" test "$(tclsh <<< "
    set result [read [open $result]]
    puts [llength [dict get \$result step_check figures]]")" = 44
  check "$cell no figure moves" grep -q 'misses 0}' "$result"
  check "$cell at the fastest corner" grep -q '{{cell_rise at 0.01 ns 0.0005 pF}' "$result"
  check "$cell at the slowest corner" grep -q '{{fall_transition at 1.5 ns' "$result"
  check "$cell inside the smallest-load column" grep -q '{{rise_transition at 0.122474 ns 0.0005 pF}' "$result"
  check "$cell at a refinement midpoint" grep -q '{{cell_rise at 0.01518242 ns 0.0005 pF}' "$result"
  check "$cell off the grid and its midpoints" grep -qF "{{cell_fall at 0.01320973 ns ${off_grid_load[$cell]} pF}" "$result"
  grep -o 'worst {[^}]*} change [^ ]* bound [^ ]*' "$result" | sed "s/^/$cell /"
done

[ "$failures" -eq 0 ] || { cat "$work"/*.out; exit 1; }
