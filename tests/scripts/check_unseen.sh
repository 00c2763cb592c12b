#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_unseen.sh  unseen-gate report and job list on hand-made libraries
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
cases=tests/cases/unseen
libraries=$cases/liberty
work=build/test/check_unseen
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "ok   $*"; }
fail() {
  echo "FAIL $*"
  failures=$((failures + 1))
}

# results NAME LIBRARY TRUTH [JOB ERRORS]...: a result folder for every
# table of LIBRARY against the tables of TRUTH, each with no error unless
# ERRORS (in ps, five for a setup or hold table, seven for a pulse width on
# the starting grid) are given
results() {
  local name=$1 library=$2 truth=$3
  shift 3
  local folder=$work/results_$name job errors
  rm -rf "$folder"
  declare -A given=()
  while (($# >= 2)); do given[$1]=$2; shift 2; done
  for job in $unseen_jobs; do
    errors=${given[$job]:-}
    "$SNEAKPULSE" tests/scripts/lib/unseen_result.tcl -liberty "$library" -truth "$truth" -cell dfxtp_4 \
      -job "$job" -errors "$errors" -out "$folder/dfxtp_4/unseen_$job.tcl" 2> /dev/null
  done
  echo "$folder"
}

# check NAME STATUS LIBRARY RESULTS [CELLS]: runs the report, expecting exit STATUS
check() {
  local name=$1 expected=$2 library=$3 results=$4 cells=${5:-dfxtp_4} status
  "$SNEAKPULSE" flow/check_unseen.tcl -corner tt -kind extracted -cells "$cells" -liberty "$library" \
    -results "$results" > "$work/$name.out" 2> "$work/$name.err"
  status=$?
  if ((status == expected)); then
    pass "$name: exit $status"
  else
    fail "$name: exit $status, expected $expected"
    cat "$work/$name.out" "$work/$name.err"
  fi
}

# row NAME CONSTRAINT EDGE TEXT: the row of one table holds TEXT
row() {
  local name=$1 constraint=$2 edge=$3 text=$4 line
  line=$(grep -E "^dfxtp_4 +$constraint +$edge " "$work/$name.out")
  if [[ $line == *"$text"* ]]; then
    pass "$name: $constraint $edge: $text"
  else
    fail "$name: $constraint $edge row is '$line', expected '$text'"
  fi
}

# message NAME TEXT: stderr holds TEXT and stdout no verdict table
message() {
  local name=$1 text=$2
  if grep -qF -- "$text" "$work/$name.err" && ! grep -q ' PASS$' "$work/$name.out"; then
    pass "$name: $text"
  else
    fail "$name: stderr lacks '$text'"
    cat "$work/$name.out" "$work/$name.err"
  fi
}

good=$libraries/good
unseen_jobs="setup_rise setup_fall hold_rise hold_fall min_pulse_width_rise min_pulse_width_fall"

# ----------------------------------------------------------------------------
# Tables within the bound, the worst point of each
# ----------------------------------------------------------------------------
base=$(results base "$good" "$good" setup_rise "0 0 0 -2.5 0" setup_fall "0 0 0 1.7 0" \
  hold_rise "0 0 -1.3 0 0" hold_fall "2.2 0 0 0 0" min_pulse_width_rise "0 0 5.5 0 0 0 0" \
  min_pulse_width_fall "0 0 0 0 0 0 -3.25")
check good 0 "$good" "$base"
row good setup rise "5     -2.500  0.85, 1.325    PASS"
row good setup fall "5     +1.700  0.85, 1.325    PASS"
row good hold rise "5     -1.300  0.4265, 0.16925 PASS"
row good hold fall "5     +2.200  0.1815, 0.16925 PASS"
row good min_pulse_width rise "7     +5.500  0.1            PASS"
row good min_pulse_width fall "7     -3.250  1.35           PASS"
grep -q "^check_unseen: every one of 6 tables of $good within its bound at its unseen points (3 ps for setup and hold, 5% or 2 ps for pulse widths)" \
  "$work/good.out" && pass "good: summary" || fail "good: summary missing"

# ----------------------------------------------------------------------------
# A point that misses makes its table a miss
# ----------------------------------------------------------------------------
check bound 1 "$good" "$(results bound "$good" "$good" setup_rise "0 2.99 0 0 0" \
  setup_fall "0 0 0 3.01 0" hold_rise "0 0 0 0 -3.01" hold_fall "0 -2.99 0 0 0" \
  min_pulse_width_rise "7.17 0 0 0 0 0 0" min_pulse_width_fall "0 0 -16.15 0 0 0 0")"
row bound setup rise "+2.990  0.1815, 0.825  PASS"
row bound setup fall "+3.010  0.85, 1.325    MISS"
row bound hold rise "-3.010  1.35, 1.325    MISS"
row bound hold fall "-2.990  0.1815, 0.825  PASS"
row bound min_pulse_width rise "+7.170  0              PASS"
row bound min_pulse_width fall "-16.150  0.1            MISS"
grep -q "^check_unseen: 3 of 6 tables of $good miss their bound at unseen points" "$work/bound.out" \
  && pass "bound: summary" || fail "bound: summary missing"

# A pulse width's bound is 5% of the simulated width: 7.17 ps of 143.47 ps at
# the ideal clock, 16.14 ps of 322.77 ps at 0.1 ns
check bound_pulse 1 "$good" "$(results bound_pulse "$good" "$good" \
  min_pulse_width_rise "7.18 0 0 0 0 0 0" min_pulse_width_fall "0 0 -16.13 0 0 0 0")"
row bound_pulse min_pulse_width rise "+7.180  0              MISS"
row bound_pulse min_pulse_width fall "-16.130  0.1            PASS"

# ----------------------------------------------------------------------------
# Worst of unequal errors, in both orders
# ----------------------------------------------------------------------------
check order_a 0 "$good" "$(results order_a "$good" "$good" setup_rise "2.5 -2.4 0 0 0")"
row order_a setup rise "+2.500  0.1815, 0.16925 PASS"
check order_b 0 "$good" "$(results order_b "$good" "$good" setup_rise "-2.4 2.5 0 0 0")"
row order_b setup rise "+2.500  0.1815, 0.825  PASS"
check order_c 0 "$good" "$(results order_c "$good" "$good" setup_rise "0 0 0 2.4 -2.5")"
row order_c setup rise "-2.500  1.35, 1.325    PASS"
check order_d 0 "$good" "$(results order_d "$good" "$good" min_pulse_width_rise "5 -4.9 0 0 0 0 0")"
row order_d min_pulse_width rise "+5.000  0              PASS"
check order_e 0 "$good" "$(results order_e "$good" "$good" min_pulse_width_rise "-4.9 5 0 0 0 0 0")"
row order_e min_pulse_width rise "+5.000  0.005          PASS"

# ----------------------------------------------------------------------------
# Libraries that are wrong or incomplete
# ----------------------------------------------------------------------------
# A swapped table is judged against the values of the table as measured
check swapped 1 "$libraries/swapped" "$(results swapped "$libraries/swapped" "$good")"
row swapped setup rise "MISS"
row swapped setup fall "MISS"
row swapped hold rise "PASS"
row swapped hold fall "PASS"
row swapped min_pulse_width rise "MISS"
row swapped min_pulse_width fall "MISS"

check missing_group 1 "$libraries/missing_group" "$base"
message missing_group "dfxtp_4/D/hold_rising/rise_constraint: no written table"
message missing_group "no timing group for sky130_fd_sc_hd__dfxtp_4 D from CLK hold_rising) and neither left_out.txt nor the file's banner lists it as left out"

check left_out 1 "$libraries/left_out" "$(results left_out "$libraries/left_out" "$good")"
row left_out hold fall "MISS    left out: unseen point error 3.4 ps at 0.3 ns, 0.2 ns (bound 3 ps)"
row left_out hold rise "PASS"
row left_out min_pulse_width fall "MISS    left out: unseen point error 12.5 ps at 0.1 ns (bound 11.2 ps)"
row left_out min_pulse_width rise "PASS"

# A committed file has no left_out.txt beside it, so its banner names the table
mkdir -p "$work/banner"
sed -e '/^   left_out: hold_rising/a\   Left out: dfxtp_4 tt_025C_1v80: arc CLK to D hold_rising fall_constraint left out, unseen point error 3.3 ps at 0.02 ns, 0.03 ns (bound 3 ps)' \
    -e '/^   left_out: hold_rising/a\   Left out: dfxtp_4 tt_025C_1v80: arc CLK to CLK min_pulse_width fall_constraint left out, unseen point error 12.6 ps at 0.1 ns (bound 11.2 ps)' \
  "$libraries/left_out/dfxtp_4.lib" > "$work/banner/dfxtp_4.lib"
check banner 1 "$work/banner" "$(results banner "$work/banner" "$good")"
row banner hold fall "MISS    left out: unseen point error 3.3 ps at 0.02 ns, 0.03 ns (bound 3 ps)"
row banner min_pulse_width fall "MISS    left out: unseen point error 12.6 ps at 0.1 ns (bound 11.2 ps)"
row banner setup rise "PASS"

check cell_left_out 1 "$libraries/cell_left_out" "$base"
row cell_left_out setup rise "MISS    left out: refinement error 4.2 ps"
row cell_left_out hold fall "MISS    left out: unseen point error 3.2 ps"

mkdir -p "$work/not_listed"
: > "$work/not_listed/left_out.txt"
check not_listed 1 "$work/not_listed" "$base"
message not_listed "$work/not_listed/dfxtp_4.lib is missing and no left_out.txt in $work/not_listed lists dfxtp_4 (make lib writes liberty/CORNER"

mkdir -p "$work/no_file"
check no_file 1 "$work/no_file" "$base"
message no_file "$work/no_file/dfxtp_4.lib is missing and no left_out.txt in $work/no_file lists dfxtp_4"

# A table missing from a file with no listing at all
mkdir -p "$work/no_list"
cp "$libraries/left_out/dfxtp_4.lib" "$work/no_list/"
check no_list 1 "$work/no_list" "$base"
message no_list "dfxtp_4/D/hold_rising/fall_constraint: no written table"

mkdir -p "$work/listed_and_written"
cp "$good/dfxtp_4.lib" "$work/listed_and_written/"
grep hold_rising/fall "$libraries/left_out/left_out.txt" > "$work/listed_and_written/left_out.txt"
check listed_and_written 1 "$work/listed_and_written" "$base"
message listed_and_written "dfxtp_4/D/hold_rising/fall_constraint is written in $work/listed_and_written/dfxtp_4.lib and also listed as left out"

mkdir -p "$work/unparsed_list"
cp "$good/dfxtp_4.lib" "$work/unparsed_list/"
printf 'dfxtp_4/D/hold_rising/fall_constraint left out\n' > "$work/unparsed_list/left_out.txt"
check unparsed_list 1 "$work/unparsed_list" "$base"
message unparsed_list "left_out.txt:1: 'dfxtp_4/D/hold_rising/fall_constraint left out' is not 'key  message'"

mkdir -p "$work/garbled_table"
sed 's/"-0.0102, -0.0151, -0.02,/"-0.0102, -0.0x151, -0.02,/' "$good/dfxtp_4.lib" > "$work/garbled_table/dfxtp_4.lib"
check garbled_table 1 "$work/garbled_table" "$base"
message garbled_table "$work/garbled_table/dfxtp_4.lib:"

# ----------------------------------------------------------------------------
# Missing, garbled and stale results
# ----------------------------------------------------------------------------
missing=$work/results_missing
cp -r "$base" "$missing"
rm "$missing/dfxtp_4/unseen_hold_fall.tcl"
check missing_result 1 "$good" "$missing"
message missing_result "$missing/dfxtp_4/unseen_hold_fall.tcl is missing (make unseen writes it)"

# garbled NAME JOB SED TEXT: one result file edited by SED
garbled() {
  local name=$1 job=$2 edit=$3 text=$4 folder=$work/results_$1
  cp -r "$base" "$folder"
  sed -i "$edit" "$folder/dfxtp_4/unseen_$job.tcl"
  check "$name" 1 "$good" "$folder"
  message "$name" "$folder/dfxtp_4/unseen_$job.tcl: $text"
}
garbled unbalanced setup_rise 's/^points {/points {{/' "not a well-formed Tcl dict"
garbled not_number hold_fall '/^points/s/ PASS}/x PASS}/' "key points, point 0: "
garbled five_values setup_fall '/^points/s/ PASS}/}/' "key points, point 0: holds 5 values"
garbled verdict hold_rise '/^points/s/ PASS}/ OK}/' "key points, point 0: verdict 'OK' is not PASS or MISS"
garbled no_points hold_fall '/^points/d' "key points is missing"
garbled wrong_edge setup_fall 's/^edge fall/edge rise/' "key edge: 'rise' differs from 'fall'"
garbled other_corner hold_rise 's/^corner tt/corner ss/' "key corner: 'ss' differs from 'tt'"
garbled given_points setup_rise 's/^point_set grid/point_set given/' "key point_set: 'given' differs from 'grid'"
garbled other_point setup_rise 's/^points {{0.1815 /points {{0.1816 /' \
  "key points, point 0: (0.1816, 0.16925) is not the unseen point (0.1815, 0.16925) of the grid in $good/dfxtp_4.lib"
garbled other_library hold_fall 's|^liberty .*|liberty liberty/tt/dfxtp_4.lib|' "key liberty: 'liberty/tt/dfxtp_4.lib' is not"
garbled wrong_error setup_rise '/^points/s/ 0.0000 PASS}/ 0.5000 PASS}/' \
  "key points, point 0: error 0.5000 ps is not the lookup less the simulated value"
garbled pulse_four_values min_pulse_width_rise '/^points/s/ PASS}/}/' "key points, point 0: holds 4 values, needs slew"
garbled pulse_verdict min_pulse_width_fall '/^points/s/ PASS}/ MISS}/' \
  "key points, point 0: verdict MISS differs from PASS, which the error of 0.0000 ps gives against its bound of 11.313 ps"
garbled pulse_other_point min_pulse_width_rise 's/^points {{0 /points {{0.001 /' \
  "key points, point 0: (0.001) is not the unseen point (0) of the grid in $good/dfxtp_4.lib"
garbled pulse_no_ramp min_pulse_width_fall '/^ideal_ramp_ps/d' "key ideal_ramp_ps is missing"
garbled pulse_bound min_pulse_width_rise 's/^bound_pct 5/bound_pct 10/' "key bound_pct: '10' differs from '5'"
garbled pulse_table min_pulse_width_rise 's/^table rise_constraint/table fall_constraint/' \
  "key table: 'fall_constraint' differs from 'rise_constraint'"

# A result of the swapped table is refused for the table as it stands now
stale=$(results stale "$libraries/swapped" "$good")
sed -i "s|^liberty .*|liberty $good/dfxtp_4.lib|" "$stale"/dfxtp_4/*.tcl
check stale 1 "$good" "$stale"
message stale "$stale/dfxtp_4/unseen_setup_rise.tcl: key points, point 0: the table's value"

# ----------------------------------------------------------------------------
# Job list
# ----------------------------------------------------------------------------
jobs() {
  "$SNEAKPULSE" flow/unseen_jobs.tcl -corner tt -kind extracted -cells dfxtp_4 -liberty "$1" \
    -results "$work/unseen" -out "$work/$2.mk" ${3:+-jobs "$3"} > "$work/$2.out" 2>&1
}
jobs "$good" jobs_good && [[ $(grep -c "^$work/unseen/dfxtp_4/unseen_" "$work/jobs_good.mk") -eq 6 ]] \
  && pass "job list: one rule a table" || { fail "job list"; cat "$work/jobs_good.out"; }
grep -q "flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job unseen_min_pulse_width_fall -liberty $good/dfxtp_4.lib -out \$@$" \
    "$work/jobs_good.mk" \
  && pass "job list: rule of the low pulse width" || { fail "job list: rule of the low pulse width"; cat "$work/jobs_good.mk"; }
grep -q "^$work/unseen/dfxtp_4/unseen_hold_fall.tcl: \$(SNEAKPULSE) build/netlist/extracted/dfxtp_4.spice decks/constraint.sp cells/dfxtp_4.tcl $good/dfxtp_4.lib \$(FLOW)$" \
    "$work/jobs_good.mk" \
  && grep -q "flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job unseen_hold_fall -liberty $good/dfxtp_4.lib -out \$@$" \
    "$work/jobs_good.mk" \
  && pass "job list: rule of hold_fall" || { fail "job list: rule of hold_fall"; cat "$work/jobs_good.mk"; }
# The output goes to a file first, because under make check the make below
# prints a directory line after it, and with pipefail a grep -q that has quit
# would fail the pipe
make -f "$work/jobs_good.mk" --eval='parsed: ; @echo parsed' parsed > "$work/parsed.out" 2>&1
grep -qx parsed "$work/parsed.out" && pass "job list: make reads it" \
  || { fail "job list: make does not read it"; cat "$work/parsed.out"; }
jobs "$libraries/left_out" jobs_left_out && [[ $(grep -c "^$work/unseen/dfxtp_4/unseen_" "$work/jobs_left_out.mk") -eq 4 ]] \
  && pass "job list: no job for a table left out" || { fail "job list, left out"; cat "$work/jobs_left_out.out"; }
jobs "$good" jobs_one hold_fall && [[ $(grep -c "^$work/unseen/dfxtp_4/unseen_" "$work/jobs_one.mk") -eq 1 ]] \
  && pass "job list: one job asked for" || { fail "job list, one job"; cat "$work/jobs_one.out"; }
jobs "$good" jobs_pulse min_pulse_width_rise && [[ $(grep -c "^$work/unseen/dfxtp_4/unseen_min_pulse_width_rise" "$work/jobs_pulse.mk") -eq 1 ]] \
  && pass "job list: one pulse-width job asked for" || { fail "job list, one pulse-width job"; cat "$work/jobs_pulse.out"; }
! jobs "$good" jobs_unknown min_pulse_width && grep -q "'min_pulse_width' is not a setup, hold or pulse-width job" "$work/jobs_unknown.out" \
  && pass "job list: an unknown job is refused" || { fail "job list, unknown job"; cat "$work/jobs_unknown.out"; }
! jobs "$libraries/missing_group" jobs_missing && grep -q 'no written table' "$work/jobs_missing.out" \
  && [[ ! -e $work/jobs_missing.mk ]] && pass "job list: a table not written stops it" \
  || { fail "job list, missing table"; cat "$work/jobs_missing.out"; }
! jobs "$work/no_folder" jobs_no_folder && grep -q "no Liberty folder $work/no_folder (make lib writes" "$work/jobs_no_folder.out" \
  && pass "job list: a missing folder names the target" || { fail "job list, no folder"; cat "$work/jobs_no_folder.out"; }

# The job names its missing inputs before any run
job() {
  "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job unseen_hold_fall \
    -run_root "$work/run" -out "$work/job.tcl" "$@" > "$work/job.out" 2>&1
}
! job -liberty "$good/dfxtp_4.lib" -netlist "$work/no_such.spice" \
  && grep -q "missing input .*$work/no_such.spice" "$work/job.out" \
  && pass "job: a missing netlist is named" || { fail "job: missing netlist"; cat "$work/job.out"; }
! job && grep -q 'job unseen_hold_fall needs -liberty' "$work/job.out" \
  && pass "job: -liberty is required" || { fail "job: no -liberty"; cat "$work/job.out"; }
! job -liberty "$work/no_such.lib" -netlist "$good/dfxtp_4.lib" && grep -q "missing input $work/no_such.lib" "$work/job.out" \
  && pass "job: a missing Liberty file is named" || { fail "job: missing Liberty file"; cat "$work/job.out"; }

# A pulse-width job's slews are read before any run; the netlist is only
# checked to exist there, so the Liberty file stands in for it
pulse_job() {
  "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job unseen_min_pulse_width_rise \
    -liberty "$good/dfxtp_4.lib" -netlist "$good/dfxtp_4.lib" -run_root "$work/run" -out "$work/pulse_job.tcl" \
    -points "$1" > "$work/pulse_job.out" 2>&1
}
! pulse_job "0 0.1x" && grep -q "\-points entry 1 '0.1x' is not a slew of zero or more" "$work/pulse_job.out" \
  && pass "pulse job: a garbled slew is refused" || { fail "pulse job: garbled slew"; cat "$work/pulse_job.out"; }
! pulse_job "0.03 -0.01" && grep -q "\-points entry 1 '-0.01' is not a slew of zero or more" "$work/pulse_job.out" \
  && pass "pulse job: a negative slew is refused" || { fail "pulse job: negative slew"; cat "$work/pulse_job.out"; }

# ----------------------------------------------------------------------------
# Libraries from the writer
# ----------------------------------------------------------------------------
writer_cases=tests/cases/liberty_writer
"$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -results "$writer_cases/results" \
  -out "$work/written" > "$work/written.log" 2>&1 || fail "write_liberty.tcl on the writer cases"
written_results=$work/results_written
for cell in dfxtp_4 dfxtp_1; do
  for job in $unseen_jobs; do
    "$SNEAKPULSE" tests/scripts/lib/unseen_result.tcl -liberty "$work/written" -cell $cell -job $job \
      -out "$written_results/$cell/unseen_$job.tcl"
  done
done
"$SNEAKPULSE" flow/check_unseen.tcl -cells "dfxtp_4 dfxtp_1" -liberty "$work/written" \
  -results "$written_results" > "$work/written.out" 2>&1 \
  && [[ $(grep -c ' PASS$' "$work/written.out") -eq 12 ]] \
  && pass "written library: 12 tables pass" || { fail "written library"; cat "$work/written.out"; }

"$SNEAKPULSE" flow/write_liberty.tcl -cells dfxtp_4 -results "$writer_cases/missed" \
  -cell_dir "$writer_cases/missed/cells" -out "$work/missed" > "$work/missed.log" 2>&1 \
  || fail "write_liberty.tcl on the left-out case"
if "$SNEAKPULSE" flow/check_unseen.tcl -cells dfxtp_4 -liberty "$work/missed" -results "$work/results_none" \
    -cell_dir "$writer_cases/missed/cells" > "$work/missed.out" 2>&1; then
  fail "cell left out by the writer passed"
elif [[ $(grep -c ' MISS    left out: ' "$work/missed.out") -eq 4 ]]; then
  pass "cell left out by the writer: 4 tables listed as misses"
else
  fail "cell left out by the writer"
  cat "$work/missed.out"
fi

if ((failures)); then
  echo "$failures unseen-gate checks failed"
  exit 1
fi
echo "every unseen-gate check passed"
