#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# failed_run.sh  failed flow steps keep every earlier result
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
work=build/test/failed_run
cases=tests/cases/liberty_writer
cell_cases=tests/cases/cell_files
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "ok   $*"; }
fail() {
  echo "FAIL $*"
  failures=$((failures + 1))
}

# expect_failure NAME FIRST_LINE COMMAND...: non-zero exit, and exactly this
# first line on stderr
expect_failure() {
  local name=$1 expected=$2 status first
  shift 2
  "$@" > "$work/stdout" 2> "$work/stderr"
  status=$?
  first=$(head -n 1 "$work/stderr")
  if ((status == 0)); then
    fail "$name: passed, expected a failure"
  elif [[ $first != "$expected" ]]; then
    fail "$name: first error line is '$first', expected '$expected'"
  else
    pass "$name: $first"
  fi
}

# ----------------------------------------------------------------------------
# Earlier results
# ----------------------------------------------------------------------------
netlist=$work/netlist/extracted/dfxtp_4.spice
plain=$work/netlist/plain/dfxtp_4.spice
job_file=$work/jobs/tt-extracted.mk
results=$work/results
result=$results/extracted/tt/dfxtp_4/pin_capacitance.tcl
liberty=$work/liberty

bash extract/cell.sh dfxtp_4 "$netlist" > /dev/null || fail "earlier netlist"
tclsh extract/plain.tcl dfxtp_4 "$plain" > /dev/null || fail "earlier plain netlist"
"$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" -out "$job_file" \
  > /dev/null || fail "earlier job file"
mkdir -p "$results/extracted/tt"
cp -r "$cases/results/extracted/tt/dfxtp_4" "$cases/results/extracted/tt/dfxtp_1" "$results/extracted/tt/"
"$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -results "$results" -out "$liberty" \
  > /dev/null || fail "earlier library"
for file in "$netlist" "$plain" "$job_file" "$result" "$liberty/dfxtp_4.lib" "$liberty/dfxtp_1.lib"; do
  [[ -s $file ]] || fail "earlier $file was not written"
done
[[ -f $liberty/pending.txt && ! -s $liberty/pending.txt ]] || fail "earlier library has pending rows"

snapshot() { (cd "$work" && find netlist jobs results liberty -type f | sort | xargs md5sum); }
snapshot > "$work/earlier.md5"

unchanged() {
  if snapshot | cmp -s - "$work/earlier.md5"; then
    pass "$1: every earlier result unchanged"
  else
    fail "$1: earlier results changed"
    snapshot | diff "$work/earlier.md5" -
  fi
  local left
  left=$(find "$work/netlist" "$work/jobs" "$work/results" "$work/liberty" -name '*.tmp' -o -name '*.partial')
  [[ -z $left ]] || fail "$1: temporary files left: $left"
}

# ----------------------------------------------------------------------------
# No kit at PDK_ROOT
# ----------------------------------------------------------------------------
mkdir -p "$work/empty_pdk"
: > "$work/file_pdk"
for root in /nonexistent "$work/empty_pdk" "$work/file_pdk"; do
  kit="PDK_ROOT=$root: no sky130A kit at $root/sky130A"
  expect_failure "cell.sh, $root" "cell.sh: $kit" \
    env PDK_ROOT="$root" bash extract/cell.sh dfxtp_4 "$netlist"
  expect_failure "plain.tcl, $root" "plain.tcl: $kit" \
    env PDK_ROOT="$root" tclsh extract/plain.tcl dfxtp_4 "$plain"
  expect_failure "jobs.tcl, $root" "jobs: $kit" \
    env PDK_ROOT="$root" "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted \
    -cells "dfxtp_4 dfxtp_1" -out "$job_file"
  expect_failure "run_job.tcl, $root" "run_job: $kit" \
    env PDK_ROOT="$root" "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 \
    -job pin_capacitance -netlist "$netlist" -run_root "$work/run" -out "$result"
  expect_failure "write_liberty.tcl, $root" "write_liberty: $kit" \
    env PDK_ROOT="$root" "$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" \
    -results "$results" -out "$liberty"
  unchanged "PDK_ROOT=$root"
done

# A trailing slash is the same kit, and an empty PDK_ROOT is the default
if env PDK_ROOT="$PDK_ROOT/" "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells dfxtp_4 \
    -out "$work/slash.mk" > /dev/null 2>&1 \
    && env PDK_ROOT="$PDK_ROOT/" tclsh extract/plain.tcl dfxtp_4 "$work/slash.spice" > /dev/null 2>&1; then
  pass "PDK_ROOT with a trailing slash"
else
  fail "PDK_ROOT with a trailing slash refused"
fi
if [[ -d /opt/pdk/sky130A ]]; then
  env PDK_ROOT= "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells dfxtp_4 \
    -out "$work/default.mk" > /dev/null 2>&1 \
    && pass "empty PDK_ROOT reads /opt/pdk" || fail "empty PDK_ROOT does not read /opt/pdk"
else
  expect_failure "empty PDK_ROOT, no kit at /opt/pdk" \
    "jobs: PDK_ROOT=/opt/pdk (default): no sky130A kit at /opt/pdk/sky130A" \
    env PDK_ROOT= "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells dfxtp_4 \
    -out "$work/default.mk"
fi

# ----------------------------------------------------------------------------
# Faults in a cell file
# ----------------------------------------------------------------------------
brace="$cell_cases/dfxtp_4.tcl:12: value of key storage '{ff {IQ IQ_N clocked_on CLK next_state D}' is not complete on its line: unmatched open brace in list"
expect_failure "jobs.tcl, unbalanced brace" "jobs: $brace" \
  "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
  -cell_dir "$cell_cases" -out "$job_file"
expect_failure "run_job.tcl, unbalanced brace" "run_job: $brace" \
  "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job pin_capacitance \
  -cell_dir "$cell_cases" -netlist "$netlist" -run_root "$work/run" -out "$result"
expect_failure "write_liberty.tcl, unbalanced brace" "write_liberty: $brace" \
  "$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -cell_dir "$cell_cases" \
  -results "$results" -out "$liberty"

cell_fault() {
  expect_failure "cell file $1" "jobs: $2" \
    "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "$1" -cell_dir "$cell_cases" \
    -out "$job_file"
}
begins="is not a comment or 'set cell {', which begins the definition"
cell_fault bad_command "$cell_cases/bad_command.tcl:4: 'set drive 4' $begins"
cell_fault no_cell "$cell_cases/no_cell.tcl:4: 'set cells {' $begins"
cell_fault not_dict "$cell_cases/not_dict.tcl:4: 'set cell {name not_dict kit_cell}' $begins"
cell_fault wrong_name "$cell_cases/wrong_name.tcl defines dfxtp_1, not wrong_name"
cell_fault absent "no cell definition $cell_cases/absent.tcl"
cell_fault arc_brace "$cell_cases/arc_brace.tcl:16: arcs line '{kind setup related CLK pin D timing_type setup_rising' is not complete on its line: unmatched open brace in list"
cell_fault clock_bracket "$cell_cases/clock_bracket.tcl:11: value of key clock '[CLK' holds '['; a cell file is data, with no Tcl substitution or quoting"
cell_fault stray_line "$cell_cases/stray_line.tcl:21: 'clock [CLK' follows the end of the definition"
cell_fault short_arc "$cell_cases/short_arc.tcl:16: key arcs 1 timing_type is missing from {kind setup related CLK pin D}"
cell_fault odd_arc "$cell_cases/odd_arc.tcl:16: key arcs 1: {kind setup related CLK pin D timing_type} has 7 words, not key and value pairs"
cell_fault unknown_key "$cell_cases/unknown_key.tcl:12: unknown key 'drive'; the keys are name, kit_cell, ports, supplies, inputs, outputs, clock, storage, functions, arcs"
cell_fault arc_pin "$cell_cases/arc_pin.tcl:17: key arcs 2 pin: DE is not a port, in {kind hold related CLK pin DE timing_type hold_rising}"
unchanged "cell file faults"

# The default folder named, and a copy of it elsewhere
"$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" -cell_dir cells \
  -out "$work/named.mk" > /dev/null 2>&1
if cmp -s "$work/named.mk" "$job_file"; then
  pass "-cell_dir cells gives the default job file"
else
  fail "-cell_dir cells changes the job file"
fi
cp -r cells "$work/cells"
"$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells dfxtp_4 -cell_dir "$work/cells" \
  -out "$work/copy.mk" > /dev/null 2>&1
if grep -q -- "-job clock_to_q -cell_dir $work/cells -out" "$work/copy.mk" \
    && grep -q " $work/cells/dfxtp_4.tcl " "$work/copy.mk"; then
  pass "another cell folder reaches the job rules"
else
  fail "another cell folder is missing from the job rules"
fi

# Cells of another folder are never installed, and the job list says so first
"$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells dfxtp_4 -cell_dir tests/cases/fresh_clone \
  -out "$work/other.mk" > "$work/other.out" 2>&1
first=$(head -n 1 "$work/other.out")
expected="jobs: cells from tests/cases/fresh_clone, not cells/, so make lib writes build/liberty/extracted/tt only and leaves liberty/ as it is"
[[ $first == "$expected" ]] && pass "another cell folder: job list begins '$first'" \
  || fail "another cell folder: job list begins '$first'"
first=$(head -n 1 "$work/other.mk")
expected="# Generated by sneakpulse flow/jobs.tcl (tt, extracted netlists, cells from tests/cases/fresh_clone, never installed in liberty/); do not edit"
[[ $first == "$expected" ]] && pass "another cell folder: job file begins '$first'" \
  || fail "another cell folder: job file begins '$first'"
"$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells dfxtp_4 -out "$work/own.mk" > "$work/own.out" 2>&1
if grep -q "not cells/" "$work/own.out" || grep -q "never installed" "$work/own.mk"; then
  fail "cells/ is said not to be installed"
else
  pass "cells/ is not said to stay under build/"
fi

# ----------------------------------------------------------------------------
# Writer failing on the second cell
# ----------------------------------------------------------------------------
mixed=$work/mixed
mkdir -p "$mixed/extracted/tt/dfxtp_1"
# dfxtp_4's capacitance differs from the earlier one, so that a file written
# for it before the failure would show
cp -r "$cases/results/extracted/tt/dfxtp_4" "$mixed/extracted/tt/"
sed -i 's/capacitance 0.0015846}/capacitance 0.0015847}/' "$mixed/extracted/tt/dfxtp_4/pin_capacitance.tcl"
cp "$cases/results/extracted/tt/dfxtp_1/"*.tcl "$mixed/extracted/tt/dfxtp_1/"
cp "$cases/garbled/bad_number.tcl" "$mixed/extracted/tt/dfxtp_1/clock_to_q.tcl"
expect_failure "write_liberty.tcl, garbled result of the second cell" \
  "write_liberty: dfxtp_1: $mixed/extracted/tt/dfxtp_1/clock_to_q.tcl: key rise_transition row 2: '0.18x73' is not a number" \
  "$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -results "$mixed" -out "$liberty"
unchanged "garbled second cell"

# A NaN is well formed, so the message gives the commands that remake it, and
# the job file of those make variables has a rule for the same result
impossible=$mixed/extracted/tt/dfxtp_1/clock_to_q.tcl
cp "$cases/results/extracted/tt/dfxtp_1/clock_to_q.tcl" "$impossible"
sed -i 's/{0.2841 0.4018/{0.2841 NaN/' "$impossible"
remake="rm $impossible && make liberty CELLS=dfxtp_1 CORNER=tt KIND=extracted"
expect_failure "write_liberty.tcl, NaN in the second cell" \
  "write_liberty: dfxtp_1: $impossible: key cell_rise row 1 value 1 (0.1 ns, 0.02 pF): NaN is not finite. make liberty keeps a result newer than its inputs, so remake it from the project root with: $remake" \
  "$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -results "$mixed" -out "$liberty"
unchanged "NaN in the second cell"
variables=$(head -n 1 "$work/stderr" | sed -n 's/.* make liberty CELLS=\(\S*\) CORNER=\(\S*\) KIND=\(\S*\)$/\1 \2 \3/p')
read -r remake_cells remake_corner remake_kind <<< "$variables"
"$SNEAKPULSE" flow/jobs.tcl -corner "$remake_corner" -kind "$remake_kind" -cells "$remake_cells" \
  -out "$work/remake.mk" > /dev/null 2>&1 || fail "job file of the remake command"
if grep -q "^build/results/$remake_kind/$remake_corner/$remake_cells/clock_to_q.tcl: " "$work/remake.mk"; then
  pass "remake command's job file has a rule for clock_to_q.tcl of dfxtp_1"
else
  fail "remake command '$variables' has no rule for clock_to_q.tcl of dfxtp_1"
fi

# ----------------------------------------------------------------------------
# A cell left out is removed
# ----------------------------------------------------------------------------
if "$SNEAKPULSE" flow/write_liberty.tcl -cells dfxtp_4 -results "$cases/missed" -cell_dir "$cases/missed/cells" \
    -out "$liberty" > "$work/missed.out" 2>&1; then
  [[ ! -e $liberty/dfxtp_4.lib ]] && pass "left-out dfxtp_4 has its earlier file removed" \
    || fail "left-out dfxtp_4 kept its earlier file"
  grep -q '^dfxtp_4  ' "$liberty/left_out.txt" && pass "left-out dfxtp_4 listed" \
    || fail "left-out dfxtp_4 not in left_out.txt"
  grep -qx 'sneakpulse:liberty:sky130_fd_sc_hd__dfxtp_4/tt/present  left out of the extracted library at tt_025C_1v80, because delay arc CLK to Q rising_edge misses, cell_rise error 24.6 ps (7.8%) at 0.11 ns, 0.0224 pF, in tests/cases/liberty_writer/missed/extracted/tt/dfxtp_4/clock_to_q.tcl' \
    "$liberty/pending.txt" && pass "left-out dfxtp_4 has its pending row" || fail "no pending row for dfxtp_4"
  grep -qxF "$(cd "$work" && md5sum liberty/dfxtp_1.lib)" "$work/earlier.md5" \
    && pass "dfxtp_1, not asked for, kept" || fail "dfxtp_1 changed"
else
  fail "write_liberty.tcl stopped on a left-out cell"
  cat "$work/missed.out"
fi

if ((failures)); then
  echo "$failures failed-run checks failed"
  exit 1
fi
echo "every failed-run check passed"
