#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lookup_opensta.sh  project table lookup against OpenSTA's
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/liberty
tolerance=0.0001   # ns, that is 0.1 ps

fail() { echo "FAIL: $*" >&2; exit 1; }

command -v sta > /dev/null || fail "sta is not on PATH"
[ -n "${SNEAKPULSE:-}" ] && [ -x "$SNEAKPULSE" ] || fail "SNEAKPULSE does not name the sneakpulse binary"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# OpenSTA's report
sta -no_init -exit "$cases/lookup_opensta.tcl" > "$work/sta.log" 2>&1 \
  || { cat "$work/sta.log" >&2; fail "sta stopped with an error"; }
if grep -E -q '^(Error|Warning)' "$work/sta.log"; then
  cat "$work/sta.log" >&2
  fail "sta reported an error or warning"
fi

# The first table of the rising arc is cell_rise.  report_dcalc -digits 6
# prints the axis values and the table value in ns and pF with 6 decimals.
awk '
  /^point / { name = $2; slew = $3; load = $4; rising = 0; next }
  /^A \^ -> Y \^/ { rising = 1; next }
  rising && /input_net_transition = / { reported_slew = $NF; next }
  rising && /total_output_net_capacitance = / { reported_load = $NF; next }
  rising && /^Table value = / {
    print name, slew, load, reported_slew, reported_load, $4
    rising = 0
  }
' "$work/sta.log" > "$work/points"

expected=$(awk '/^point / { count++ } END { print count + 0 }' "$work/sta.log")
[ "$expected" -gt 0 ] || { cat "$work/sta.log" >&2; fail "no point in the sta output"; }
[ "$(wc -l < "$work/points")" -eq "$expected" ] \
  || { cat "$work/sta.log" >&2; fail "could not read a table value for every point"; }

# Project lookup at the same points
status=0
while read -r name slew load reported_slew reported_load opensta; do
  awk -v a="$slew" -v b="$reported_slew" -v c="$load" -v d="$reported_load" \
      'BEGIN { exit !((a - b) ^ 2 < 1e-12 && (c - d) ^ 2 < 1e-12) }' \
    || fail "$name: sta looked up ($reported_slew, $reported_load), not ($slew, $load)"

  ours=$("$SNEAKPULSE" "$cases/lookup_sneakpulse.tcl" "$cases/lookup_cell.lib" "$slew" "$load") \
    || fail "$name: sneakpulse lookup failed"
  [[ "$ours" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "$name: sneakpulse printed '$ours'"

  if awk -v a="$ours" -v b="$opensta" -v t="$tolerance" \
       'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; then
    echo "PASS: $name slew $slew ns load $load pF: sneakpulse $ours ns, OpenSTA $opensta ns"
  else
    echo "FAIL: $name slew $slew ns load $load pF: sneakpulse $ours ns, OpenSTA $opensta ns"
    status=1
  fi
done < "$work/points"
exit $status
