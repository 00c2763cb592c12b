#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pending_accuracy.sh  accuracy rows on the pending list
# ----------------------------------------------------------------------------
set -uo pipefail
cases=tests/cases/pending
failures=0

expect() {
  local want=$1 name=$2
  shift 2
  bash tools/pending_accuracy.sh "$@" > /dev/null 2>&1
  local status=$?
  if ((status == want)); then
    echo "ok: $name"
  else
    echo "FAIL: $name: exit $status, expected $want" >&2
    failures=$((failures + 1))
  fi
}

expect 0 "unbuilt rows and a commented arcs row" $cases/unbuilt_only
expect 0 "a key that only starts like arcs" $cases/near_miss
expect 1 "an arcs item" $cases/arcs_row
expect 1 "a plain reference item" $cases/reference_row
expect 1 "a bare reference check" $cases/reference_bare
expect 1 "a project gate row" $cases/gate_row
expect 2 "a missing file" $cases/absent
expect 2 "no argument"
expect 0 "the project's own list" signoff/pending

exit $((failures > 0))
