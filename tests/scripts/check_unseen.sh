#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check_unseen.sh  unseen-point gate on hand-made libraries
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

# results VARIANT...: the base results with each variant's files laid over them
results() {
  local folder=$work/results_$(IFS=_; echo "$*")
  rm -rf "$folder"
  mkdir -p "$folder/extracted/tt"
  cp -r "$cases/results/extracted/tt/dfxtp_4" "$folder/extracted/tt/"
  local variant
  for variant in "$@"; do cp "$cases/variants/$variant/"*.tcl "$folder/extracted/tt/dfxtp_4/"; done
  echo "$folder"
}

# check NAME STATUS LIBRARY RESULTS: runs the gate, expecting exit STATUS
check() {
  local name=$1 expected=$2 library=$3 results=$4 status
  "$SNEAKPULSE" flow/check_unseen.tcl -corner tt -kind extracted -cells dfxtp_4 -liberty "$library" \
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

base=$(results)

# ----------------------------------------------------------------------------
# Tables as measured
# ----------------------------------------------------------------------------
check good 0 "$libraries/good" "$base"
row good setup rise "-2.500  0.9, 1.1       PASS"
row good setup fall "+1.700  0.9, 1.1       PASS"
row good hold rise "-1.300  0.7, 0.9       PASS"
row good hold fall "+2.200  0.3, 0.2       PASS"
grep -q '^check_unseen: every one of 4 tables within 3 ps' "$work/good.out" \
  && pass "good: summary" || fail "good: summary missing"

# ----------------------------------------------------------------------------
# Just past 3 ps, both ways
# ----------------------------------------------------------------------------
check bound 1 "$libraries/good" "$(results bound)"
row bound setup rise "+2.990  0.2, 0.3       PASS"
row bound setup fall "+3.010  0.9, 1.1       MISS"
row bound hold rise "-3.010  0.7, 0.9       MISS"
row bound hold fall "-2.990  1.1, 0.7       PASS"
grep -q '^check_unseen: 2 of 4 tables miss the 3 ps bound' "$work/bound.out" \
  && pass "bound: summary" || fail "bound: summary missing"

# ----------------------------------------------------------------------------
# Worst of unequal errors, in both orders
# ----------------------------------------------------------------------------
check order_a 0 "$libraries/good" "$(results order_a)"
row order_a setup rise "+2.500  0.9, 1.1       PASS"
check order_b 0 "$libraries/good" "$(results order_b)"
row order_b setup rise "+2.500  0.9, 1.1       PASS"

# ----------------------------------------------------------------------------
# Libraries that are wrong or incomplete
# ----------------------------------------------------------------------------
check swapped 1 "$libraries/swapped" "$base"
row swapped setup rise "MISS"
row swapped setup fall "MISS"
row swapped hold rise "PASS"
row swapped hold fall "PASS"

check missing_group 1 "$libraries/missing_group" "$base"
message missing_group "dfxtp_4/D/hold_rising/rise_constraint: no written table"
message missing_group "no timing group for sky130_fd_sc_hd__dfxtp_4 D from CLK hold_rising) and left_out.txt does not list it"

check left_out 1 "$libraries/left_out" "$base"
row left_out hold fall "MISS    left out: unseen point error 3.4 ps at 0.3 ns, 0.2 ns (bound 3 ps)"
row left_out hold rise "PASS"

check cell_left_out 1 "$libraries/cell_left_out" "$base"
row cell_left_out setup rise "MISS    left out: refinement error 4.2 ps"
row cell_left_out hold fall "MISS    left out: unseen point error 3.2 ps"

mkdir -p "$work/not_listed"
: > "$work/not_listed/left_out.txt"
check not_listed 1 "$work/not_listed" "$base"
message not_listed "dfxtp_4/D/setup_rising/rise_constraint: $work/not_listed/dfxtp_4.lib is missing and left_out.txt does not list the table"

mkdir -p "$work/no_list"
cp "$libraries/good/dfxtp_4.lib" "$work/no_list/"
check no_list 1 "$work/no_list" "$base"
message no_list "$work/no_list/left_out.txt is missing"

mkdir -p "$work/listed_and_written"
cp "$libraries/good/dfxtp_4.lib" "$work/listed_and_written/"
grep hold_rising/fall "$libraries/left_out/left_out.txt" > "$work/listed_and_written/left_out.txt"
check listed_and_written 1 "$work/listed_and_written" "$base"
message listed_and_written "dfxtp_4/D/hold_rising/fall_constraint is written in $work/listed_and_written/dfxtp_4.lib and also listed as left out"

mkdir -p "$work/unparsed_list"
cp "$libraries/good/dfxtp_4.lib" "$work/unparsed_list/"
printf 'dfxtp_4/D/hold_rising/fall_constraint left out\n' > "$work/unparsed_list/left_out.txt"
check unparsed_list 1 "$work/unparsed_list" "$base"
message unparsed_list "left_out.txt:1: 'dfxtp_4/D/hold_rising/fall_constraint left out' is not 'key  message'"

# ----------------------------------------------------------------------------
# Missing and garbled results
# ----------------------------------------------------------------------------
missing=$work/results_missing
cp -r "$base" "$missing"
rm "$missing/extracted/tt/dfxtp_4/hold_fall.tcl"
check missing_result 1 "$libraries/good" "$missing"
message missing_result "$missing/extracted/tt/dfxtp_4/hold_fall.tcl is missing"

garbled() {
  local variant=$1 file=$2 text=$3 folder
  folder=$(results "$variant")
  check "$variant" 1 "$libraries/good" "$folder"
  message "$variant" "$folder/extracted/tt/dfxtp_4/$file: $text"
}
garbled unbalanced setup_rise.tcl "not a well-formed Tcl dict"
garbled not_number hold_fall.tcl "key unseen point 0: '-0.0322x' is not a number"
garbled two_values setup_fall.tcl "key unseen point 1: holds 2 values, needs related, constrained and simulated"
garbled no_unseen hold_fall.tcl "key unseen is missing"
garbled wrong_edge setup_fall.tcl "key edge: 'rise' differs from 'fall'"
garbled other_corner hold_rise.tcl "key corner: 'ss' differs from 'tt'"

folder=$(results on_grid)
check on_grid 1 "$libraries/good" "$folder"
message on_grid "unseen point 1: related transition 0.5 is on the written index_1"

# ----------------------------------------------------------------------------
# Libraries from the writer
# ----------------------------------------------------------------------------
writer_cases=tests/cases/liberty_writer
"$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -results "$writer_cases/results" \
  -out "$work/written" > "$work/written.log" 2>&1 || fail "write_liberty.tcl on the writer cases"
"$SNEAKPULSE" flow/check_unseen.tcl -cells "dfxtp_4 dfxtp_1" -liberty "$work/written" \
  -results "$writer_cases/results" > "$work/written.out" 2>&1 \
  && [[ $(grep -c ' PASS$' "$work/written.out") -eq 8 ]] \
  && pass "written library: 8 tables pass" || { fail "written library"; cat "$work/written.out"; }

"$SNEAKPULSE" flow/write_liberty.tcl -cells dfxtp_4 -results "$writer_cases/missed" \
  -cell_dir "$writer_cases/missed/cells" -out "$work/missed" > "$work/missed.log" 2>&1 \
  || fail "write_liberty.tcl on the left-out case"
if "$SNEAKPULSE" flow/check_unseen.tcl -cells dfxtp_4 -liberty "$work/missed" -results "$writer_cases/missed" \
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
