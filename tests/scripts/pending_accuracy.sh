#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pending_accuracy.sh  accuracy rows on the pending list
# ----------------------------------------------------------------------------
set -uo pipefail
cases=tests/cases/pending
failures=0
messages=$(mktemp)
trap 'rm -f "$messages"' EXIT

expect() {
  local want=$1 name=$2
  shift 2
  bash tools/pending_accuracy.sh "$@" > /dev/null 2> "$messages"
  local status=$?
  if ((status == want)); then
    echo "ok: $name"
  else
    echo "FAIL: $name: exit $status, expected $want" >&2
    failures=$((failures + 1))
  fi
}

says() {
  local name=$1 text=$2
  if grep -q -F -- "$text" "$messages"; then
    echo "ok: $name"
  else
    echo "FAIL: $name: no '$text' in the message" >&2
    failures=$((failures + 1))
  fi
}

# signoff items and gate fields
expect 1 "an arcs item" $cases/arcs_row
expect 1 "a plain reference item" $cases/reference_row
expect 1 "a bare reference check" $cases/reference_bare
expect 1 "a project gate row" $cases/gate_row
expect 1 "a gate field inside the key" $cases/gate_inner

# Gate words, each under two prefixes
expect 1 "kit median, unbuilt" $cases/median_unbuilt
expect 1 "kit median, plain" $cases/median_plain
expect 1 "unseen points, unbuilt" $cases/unseen_unbuilt
expect 1 "unseen points, sneakpulse" $cases/unseen_signoff
expect 1 "timed paths, unbuilt" $cases/timed_path_unbuilt
expect 1 "timed paths, sneakpulse" $cases/timed_path_signoff
expect 1 "timed paths under a sneakpulse gate" $cases/timed_path_gate
expect 1 "solver against ngspice, unbuilt" $cases/solver_unbuilt
expect 1 "solver accuracy, sneakpulse" $cases/solver_signoff
expect 1 "immunity boundary, unbuilt" $cases/immunity_unbuilt
expect 1 "immunity boundaries, plain" $cases/immunity_plain
expect 1 "reduction bounds, unbuilt" $cases/reduction_unbuilt
expect 1 "reduction bound, sneakpulse" $cases/reduction_signoff
expect 1 "gate words in capitals" $cases/upper_case
says "the row is named" "unbuilt:proof:Unseen_Points"

# Near misses
expect 0 "unbuilt rows and a commented arcs row" $cases/unbuilt_only
expect 0 "a key that only starts like arcs" $cases/near_arcsine
expect 0 "the solver step" $cases/near_solver
expect 0 "the reduction step" $cases/near_reduction
expect 0 "the noise sidecar" $cases/near_sidecar
expect 0 "the immunity step" $cases/near_immunity
expect 0 "path decks without timed" $cases/near_path
expect 0 "a cell that starts like median" $cases/near_mediant
expect 0 "a single arc" $cases/near_arc
expect 0 "gate inside a field" $cases/near_clock_gate
expect 0 "commented gate rows" $cases/commented_gate
expect 0 "an empty list" $cases/empty

# Lists that cannot be read
expect 2 "a line with no key" $cases/garbled_row
says "the garbled line is named" "$cases/garbled_row:2:"
expect 2 "a key with no colon" $cases/garbled_key
expect 2 "a garbled line beside a gate row" $cases/garbled_beside_gate
expect 2 "a missing file" $cases/absent
expect 2 "a folder" $cases
expect 2 "no argument"
expect 2 "two arguments" $cases/empty $cases/empty

expect 0 "the project's own list" signoff/pending

exit $((failures > 0))
