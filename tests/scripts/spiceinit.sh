#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# spiceinit.sh  jobs run alike with and without a user start-up file
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
root=$(pwd)
binary=$(cd "$(dirname "$SNEAKPULSE")" && pwd)/$(basename "$SNEAKPULSE")
work=$root/build/test/spiceinit
rm -rf "$work"
mkdir -p "$work/clean" "$work/user" "$work/home"
failures=0

check() {
  local what=$1
  shift
  if "$@"; then echo "pass: $what"; else echo "FAIL: $what"; failures=$((failures + 1)); fi
}

tclsh extract/plain.tcl dfxtp_4 "$work/dfxtp_4.spice" > "$work/plain.out" 2>&1 \
  || { cat "$work/plain.out"; exit 1; }

# A start-up file that ngspice would otherwise read from the working folder
printf 'echo USER_START_UP_FILE_READ\nset ngbehavior=ps\n' > "$work/user/.spiceinit"
cp "$work/user/.spiceinit" "$work/home/.spiceinit"

job() {
  local folder=$1 home=$2
  (cd "$work/$folder" && HOME=$home "$binary" "$root/flow/run_job.tcl" -corner tt \
    -kind plain -cell dfxtp_4 -job pin_capacitance -netlist "$work/dfxtp_4.spice" \
    -run_root "$work/$folder/run" -out "$work/$folder/result.tcl") > "$work/$folder.out" 2>&1
}
job clean "$work/clean" &
job user "$work/home" &
wait

check "job runs without a user file" test -s "$work/clean/result.tcl"
check "job runs beside a user file" test -s "$work/user/result.tcl"
pins() { grep '^pins ' "$1"; }
check "same capacitances" test "$(pins "$work/clean/result.tcl")" = "$(pins "$work/user/result.tcl")"
log=$work/user/run/plain-tt-dfxtp_4-pin_capacitance/ngspice.log
check "user file not read" bash -c "! grep -q USER_START_UP_FILE_READ '$log'"
check "user file named in the log" grep -q "user start-up file $work/user/.spiceinit is not read" "$log"
check "no note without a user file" \
  bash -c "! grep -q 'user start-up file $work' '$work/clean/run/plain-tt-dfxtp_4-pin_capacitance/ngspice.log'"

# The job list names an ignored file once
(cd "$work/user" && HOME=$work/home "$binary" "$root/flow/jobs.tcl" -corner tt -kind plain \
  -cells "dfxtp_4 dfxtp_1" -out "$work/user/jobs.mk") > "$work/jobs.out" 2>&1
check "job list names the file once" \
  test "$(grep -c "start-up file $work/user/.spiceinit is not read" "$work/jobs.out")" -eq 1

[ "$failures" -eq 0 ] || { cat "$work"/*.out; exit 1; }
