#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# tradeoff.sh  OpenSTA trade-off run against a hand calculation
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/tradeoff
tolerance=0.0005   # ns, that is 0.5 ps

fail() { echo "FAIL: $*" >&2; exit 1; }

command -v sta > /dev/null || fail "sta is not on PATH"
[ -n "${SNEAKPULSE:-}" ] && [ -x "$SNEAKPULSE" ] || fail "SNEAKPULSE does not name the sneakpulse binary"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

tradeoff() {
  TRADEOFF_LIBERTY=$1 sta -no_init -no_splash -exit sta/tradeoff.tcl > "$2" 2>&1
}

# Rows of run, edge, clock-to-Q, D slew, setup and slack, then the slack change
figures() {
  awk '
    $1 == "ideal" || $1 == "slewed" { print $1, $3, $4, $5, $6, $7; rows++ }
    $1 == "change" { print "change", $4; rows++ }
    END { exit rows != 3 }
  ' "$1"
}

# Compares the script's figures with the hand calculation; prints each miss
agrees() {
  paste -d ' ' "$1" "$2" | awk -v t="$tolerance" '
    function off(a, b) { return (a - b > t || b - a > t) }
    $1 != $(NF / 2 + 1) { print "row " $1 " against row " $(NF / 2 + 1); bad = 1; next }
    $1 == "change" {
      if (off($2, $4)) { print "slack change " $2 " ns, hand calculation " $4 " ns"; bad = 1 }
      next
    }
    {
      if ($2 != $8) { print $1 " edge " $2 ", hand calculation " $8; bad = 1 }
      split("clock-to-Q,D slew,setup,slack", names, ",")
      for (i = 3; i <= 6; i++)
        if (off($i, $(i + 6))) { print $1 " " names[i - 2] " " $i " ns, hand calculation " $(i + 6) " ns"; bad = 1 }
    }
    END { exit bad }
  '
}

# ----------------------------------------------------------------------------
# OpenSTA against the hand calculation
# ----------------------------------------------------------------------------
# The case library has falling data as the worst edge in both runs, and its
# mirror has rising data, so the worst edge is picked in both orders.
for name in case mirror setup_swapped clock_to_q_doubled; do
  library=$cases/dfxtp_1_$name.lib
  tradeoff "$library" "$work/$name.log" \
    || { cat "$work/$name.log" >&2; fail "$name: tradeoff.tcl failed"; }
  figures "$work/$name.log" > "$work/$name.sta" \
    || { cat "$work/$name.log" >&2; fail "$name: no table in the tradeoff.tcl output"; }
  "$SNEAKPULSE" "$cases/expected.tcl" "$library" > "$work/$name.hand" \
    || fail "$name: hand calculation failed"
  if ! agrees "$work/$name.sta" "$work/$name.hand" > "$work/$name.misses"; then
    cat "$work/$name.log" "$work/$name.misses" >&2
    fail "$name: OpenSTA and the hand calculation differ by more than $tolerance ns"
  fi
  echo "PASS: $name: $(grep '^Net change' "$work/$name.log"), within $tolerance ns of the hand calculation"
done

grep -q '^ideal .* fall ' "$work/case.log" && grep -q '^slewed .* fall ' "$work/case.log" \
  || fail "case: the worst edge is not falling data in both runs"
grep -q '^ideal .* rise ' "$work/mirror.log" && grep -q '^slewed .* rise ' "$work/mirror.log" \
  || fail "mirror: the worst edge is not rising data in both runs"

# A swapped setup edge and doubled clock-to-Q tables must both move the slack
# change by more than the tolerance from the case library's hand calculation
expected=$(awk '$1 == "change" { print $2 }' "$work/case.hand")
for name in setup_swapped clock_to_q_doubled; do
  change=$(awk '$1 == "change" { print $2 }' "$work/$name.sta")
  awk -v a="$change" -v b="$expected" -v t="$tolerance" \
      'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d > t) }' \
    || fail "$name: slack change $change ns is within $tolerance ns of the case library's $expected ns"
  echo "PASS: $name: slack change $change ns misses the case library's $expected ns"
done

# ----------------------------------------------------------------------------
# Libraries that must fail
# ----------------------------------------------------------------------------
expect_failure() {
  local name=$1 library=$2 message=$3
  if tradeoff "$library" "$work/$name.log"; then
    cat "$work/$name.log" >&2
    fail "$name: tradeoff.tcl passed"
  fi
  grep -q -- "$message" "$work/$name.log" \
    || { cat "$work/$name.log" >&2; fail "$name: failed without '$message'"; }
  echo "PASS: $name fails: $(grep -m 1 '^tradeoff: ' "$work/$name.log")"
}

expect_failure clock_to_q_falls "$cases/dfxtp_1_clock_to_q_falls.lib" "clock-to-Q did not rise"
expect_failure clock_to_q_flat  "$cases/dfxtp_1_clock_to_q_flat.lib"  "clock-to-Q did not rise"
expect_failure setup_rises      "$cases/dfxtp_1_setup_rises.lib"      "setup did not fall"
expect_failure setup_flat       "$cases/dfxtp_1_setup_flat.lib"       "setup did not fall"
expect_failure no_setup         "$cases/dfxtp_1_no_setup.lib"         "no setup check from r1 to r2"
expect_failure garbled          "$cases/dfxtp_1_garbled.lib"          "read_liberty: Warning"
expect_failure kit_name         "$cases/dfxtp_1_kit_name.lib"         "is the kit library"
expect_failure missing          "$work/missing.lib"                   "is missing"

# ----------------------------------------------------------------------------
# Path reports that must fail
# ----------------------------------------------------------------------------
# edit_report.tcl passes the case library through argv, so the unedited run
# also shows that argv is read
edited() {
  TRADEOFF_EDIT=$1 sta -no_init -no_splash -exit "$cases/edit_report.tcl" > "$2" 2>&1
}

edited "none -" "$work/unedited.log" \
  || { cat "$work/unedited.log" >&2; fail "unedited report: tradeoff.tcl failed"; }
grep -q "^Library sneakpulse_tradeoff_case " "$work/unedited.log" \
  || { cat "$work/unedited.log" >&2; fail "unedited report: the case library from argv was not read"; }
echo "PASS: unedited report passes with the library from argv"

edits=(
  "drop|library setup time|0 report lines for setup"
  "double|slack (MET)|2 report lines for slack"
  "garble|v r1/Q|0 report lines for launch"
  "drop|r2/D|0 report lines for data"
)
for entry in "${edits[@]}"; do
  IFS='|' read -r action text message <<< "$entry"
  if edited "$action $text" "$work/edited.log"; then
    cat "$work/edited.log" >&2
    fail "$action '$text': tradeoff.tcl passed"
  fi
  grep -q -- "$message" "$work/edited.log" \
    || { cat "$work/edited.log" >&2; fail "$action '$text': failed without '$message'"; }
  echo "PASS: $action '$text' fails: $(grep -m 1 '^tradeoff: ' "$work/edited.log")"
done
