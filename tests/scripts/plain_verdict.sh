#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plain_verdict.sh  end of make plain on signoff logs
# ----------------------------------------------------------------------------
set -uo pipefail
cases=tests/cases/plain/verdict
work=build/test/plain_verdict
rm -rf "$work"
mkdir -p "$work/with_lib" "$work/empty"
echo "library of case_b" > "$work/with_lib/case_b.lib"
failures=0

expect() {
  local want=$1 name=$2 log=$3 folder=$4 text=${5:-}
  bash tools/plain_verdict.sh "$log" "$folder" > "$work/out" 2>&1
  local status=$?
  if ((status != want)); then
    echo "FAIL: $name: exit $status, expected $want" >&2
    failures=$((failures + 1))
  elif [[ -n $text ]] && ! grep -qF -- "$text" "$work/out"; then
    echo "FAIL: $name: no '$text' in: $(cat "$work/out")" >&2
    failures=$((failures + 1))
  else
    echo "ok: $name"
  fi
}

# Cells left in the library
expect 0 "pass" $cases/pass.log "$work/with_lib"
expect 0 "open" $cases/open.log "$work/with_lib"
expect 1 "fail" $cases/fail.log "$work/with_lib" "signoff ended in 'SIGNOFF FAIL plain"
expect 1 "no library message while a cell stays" tests/fixtures/plain/no_lib.log "$work/with_lib"

# Every cell left out
expect 0 "signoff's run with no library" tests/fixtures/plain/no_lib.log "$work/empty" \
  "this is the expected end of make plain with every cell left out"
expect 0 "a corner without lib" $cases/no_corner_lib.log "$work/empty" "expected end"
expect 1 "a second failure" $cases/no_lib_and_lock.log "$work/empty" "differs from the lock"
expect 1 "an error verdict" $cases/no_lib_error_verdict.log "$work/empty" "SIGNOFF ERROR"
expect 1 "a pass with no library" $cases/pass.log "$work/empty" "every cell is left out, but signoff ended in"

# Logs that cannot be judged
expect 1 "no verdict line" $cases/truncated.log "$work/with_lib" "ends without a verdict"
expect 1 "no log" $cases/absent.log "$work/with_lib" "no signoff log"
if bash tools/plain_verdict.sh > /dev/null 2>&1; [[ $? == 2 ]]; then
  echo "ok: no arguments"
else
  echo "FAIL: no arguments: exit status is not 2" >&2
  failures=$((failures + 1))
fi

exit $((failures > 0))
