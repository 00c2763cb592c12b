#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# kit_histograms.sh  histogram report against hand-worked cases
# ----------------------------------------------------------------------------
set -uo pipefail
cases=tests/cases/histograms
failures=0

check() {
  local name=$1 expected=$2 output=$3
  if grep -qF -- "$expected" <<< "$output"; then
    echo "ok: $name"
  else
    echo "FAIL: $name: '$expected' not in output" >&2
    failures=$((failures + 1))
  fi
}

must_fail() {
  local name=$1 expected=$2
  shift 2
  local output
  if output=$(tclsh flow/kit_histograms.tcl "$@" 2>&1); then
    echo "FAIL: $name: exit 0" >&2
    failures=$((failures + 1))
  else
    check "$name" "$expected" "$output"
  fi
}

# Errors worked by hand: rise +3, -4, +50 %; fall -1, -20 %
for file in two_classes.csv two_classes_reversed.csv; do
  output=$(tclsh flow/kit_histograms.tcl $cases/$file) || { echo "FAIL: $file exit" >&2; failures=$((failures + 1)); }
  check "$file rise summary" "rising_edge cell_rise: 3 entries, median |error| 4.00%, least -4.00%, greatest +50.00%" "$output"
  check "$file fall summary" "rising_edge cell_fall: 2 entries, median |error| 10.50%, least -20.00%, greatest -1.00%" "$output"
  check "$file fall bin at -20" "   -20.0 ..  -17.5    1 #" "$output"
  check "$file overflow bin" "       >=  +20.0    1 #" "$output"
  check "$file bin below zero" "    -5.0 ..   -2.5    1 #" "$output"
done

# Bin edges: +20.0 is overflow, +19.9 is not; -2.5 opens its bin, -2.6 is below it
output=$(tclsh flow/kit_histograms.tcl $cases/bin_edges.csv)
check "edge +20.0" "       >=  +20.0    1 #" "$output"
check "edge +19.9" "   +17.5 ..  +20.0    1 #" "$output"
check "edge -2.5" "    -2.5 ..   +0.0    1 #" "$output"
check "edge -2.6" "    -5.0 ..   -2.5    1 #" "$output"

must_fail "missing file" "no file" $cases/absent.csv
must_fail "short line" "short_line.csv:2: 6 fields, expected 7" $cases/short_line.csv
must_fail "garbled number" "garbled_number.csv:2: own_ps '10x3'" $cases/garbled_number.csv
must_fail "missing column" "no column 'own_ps'" $cases/no_own_column.csv
must_fail "no entries" "no entries" $cases/empty.csv
must_fail "no argument" "usage"

exit $((failures > 0))
