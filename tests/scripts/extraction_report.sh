#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# extraction_report.sh  extraction report on made-up results
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
cases=tests/cases/extraction_report
work=build/test/extraction_report
rm -rf "$work"
mkdir -p "$work"
failures=0

report() {
  local results=$1 kit=$2 out=$3
  "$SNEAKPULSE" flow/extraction_report.tcl -cells case_dff -commit 1234abc -command "make nothing" \
    -results "$results" -kit_lib "$kit" -out "$out"
}

# Rows of the list tables, one line each, cells joined by ' | '
rows() {
  awk '/^   \* - / { if (row != "") print row; row = substr($0, 8); next }
       /^     - / { row = row " | " substr($0, 8); next }
       /^$/ && row != "" { print row; row = "" }
       END { if (row != "") print row }' "$1"
}

has_row() {
  local name=$1 row=$2 file=$3
  if rows "$file" | grep -qxF -- "$row"; then
    echo "ok: $name"
  else
    echo "FAIL: $name: no row '$row'" >&2
    failures=$((failures + 1))
  fi
}

says() {
  local name=$1 text=$2 file=$3
  if grep -qF -- "$text" "$file"; then
    echo "ok: $name"
  else
    echo "FAIL: $name: no '$text' in $file" >&2
    failures=$((failures + 1))
  fi
}

# A copy of the good results with one file changed by sed, which must fail
must_fail() {
  local name=$1 expected=$2 file=$3 edit=$4
  local results=$work/$name
  cp -r $cases/results "$results"
  if [[ $edit == delete ]]; then
    rm "$results/$file"
  else
    sed -i -e "$edit" "$results/$file"
  fi
  if report "$results" $cases/kit.lib "$work/$name.rst" > "$work/$name.out" 2>&1; then
    echo "FAIL: $name: exit 0" >&2
    failures=$((failures + 1))
  else
    says "$name" "$expected" "$work/$name.out"
  fi
  if [[ -e $work/$name.rst ]]; then
    echo "FAIL: $name: a report was written" >&2
    failures=$((failures + 1))
  fi
}

# Hand-worked rows. Change is extracted less plain, in ps and in percent of
# plain; the kit columns are in percent of the kit value.
# cell_rise (0.01, 0.001): 250 - 200 = +50 ps, 50/200 = +25.0%,
#   (200 - 240)/240 = -16.7%, (250 - 240)/240 = +4.2%
# cell_fall (0.01, 0.001): 110 - 100 = +10 ps, +10.0%, -16.7%, -8.3%
good=$work/good.rst
if ! report $cases/results $cases/kit.lib "$good" > "$work/good.out" 2>&1; then
  echo "FAIL: good results: exit status" >&2
  cat "$work/good.out" >&2
  exit 1
fi
has_row "rise delay at the first point" \
  "cell_rise | 0.01 | 0.001 | 0.2000 | 0.2500 | +50.00 | +25.0 | 0.2400 | -16.7 | +4.2" "$good"
has_row "fall delay at the first point" \
  "cell_fall | 0.01 | 0.001 | 0.1000 | 0.1100 | +10.00 | +10.0 | 0.1200 | -16.7 | -8.3" "$good"
# The kit grid has 5 points a side and the results 4, so the middle point
# (0.5 ns, 0.01 pF) is the kit's third and the results' third and second
has_row "rise delay at the middle point" \
  "cell_rise | 0.5 | 0.01 | 0.4100 | 0.4600 | +50.00 | +12.2 | 0.3600 | +13.9 | +27.8" "$good"
has_row "rise delay at the last point" \
  "cell_rise | 1.5 | 0.1 | 0.6900 | 0.7400 | +50.00 | +7.2 | 0.7000 | -1.4 | +5.7" "$good"
# Setup (0.01, 0.01): rising 50 - 40 = +10 ps, +25.0%, kit 45 gives -11.1% and +11.1%;
# falling 70 - 80 = -10 ps, -12.5%, kit 90 gives -11.1% and -22.2%
has_row "rising setup" \
  "rising D | 0.01 | 0.01 | 0.0400 | 0.0500 | +10.00 | +25.0 | 0.0450 | -11.1 | +11.1" "$good"
has_row "falling setup" \
  "falling D | 0.01 | 0.01 | 0.0800 | 0.0700 | -10.00 | -12.5 | 0.0900 | -11.1 | -22.2" "$good"
# Negative values: percent of the magnitude, -10 - (-20) = +10 ps is +50.0%
has_row "negative setup" \
  "rising D | 1.5 | 1.5 | -0.0200 | -0.0100 | +10.00 | +50.0 | -0.0400 | +50.0 | +75.0" "$good"
count=$(rows "$good" | grep -cE '^cell_(rise|fall) \| [0-9]')
[[ $count == 18 ]] && echo "ok: 18 clock-to-Q rows" || { echo "FAIL: $count clock-to-Q rows" >&2; failures=$((failures + 1)); }
count=$(rows "$good" | grep -cE '^(rising|falling) D \|')
[[ $count == 6 ]] && echo "ok: 6 setup rows" || { echo "FAIL: $count setup rows" >&2; failures=$((failures + 1)); }
if head -n 1 "$good" | grep -q '^\.\. Generated file: written by flow/extraction_report.tcl'; then
  echo "ok: generated, on the first line"
else
  echo "FAIL: the first line does not say the file is generated" >&2
  failures=$((failures + 1))
fi
says "names the run" "brought up to date by make nothing on commit 1234abc" "$good"

# Missing and garbled inputs
must_fail missing_setup_point "no index_1 point at 0.5" extracted/tt/case_dff/setup_fall.tcl \
  's/^index_1 {0.01 0.255 0.5 1.0 1.5}/index_1 {0.01 0.255 0.6 1.0 1.5}/'
must_fail missing_load_point "no index_2 point at 0.01" plain/tt/case_dff/clock_to_q.tcl \
  's/^index_2 {0.001 0.01 0.03 0.1}/index_2 {0.001 0.02 0.03 0.1}/'
must_fail missing_file "setup_fall.tcl is missing" extracted/tt/case_dff/setup_fall.tcl delete
must_fail short_row "a row of 4 values for 5 points of index_2" plain/tt/case_dff/setup_rise.tcl \
  's/{0.0400 0.0900 0.1400 0.1900 0.2400}/{0.0400 0.0900 0.1400 0.1900}/'
must_fail garbled_number "value '0.26x0' is not a number" extracted/tt/case_dff/clock_to_q.tcl \
  's/0.2600 0.2800/0.26x0 0.2800/'
must_fail unbalanced "not a well-formed Tcl dict" plain/tt/case_dff/clock_to_q.tcl 's/^cell_fall {$/cell_fall {{/'
must_fail no_table "no cell_fall" extracted/tt/case_dff/clock_to_q.tcl 's/^cell_fall /cell_fell /'
must_fail zero_base "plain falling D at 0.01, 0.01 is zero" plain/tt/case_dff/setup_fall.tcl \
  's/{0.0800 0.1300/{0.0000 0.1300/'

# Kit without a setup group, and no kit at all
sed 's/setup_rising/hold_rising/' $cases/kit.lib > "$work/kit_no_setup.lib"
if report $cases/results "$work/kit_no_setup.lib" "$work/no_setup.rst" > "$work/no_setup.out" 2>&1; then
  echo "FAIL: kit without setup: exit 0" >&2
  failures=$((failures + 1))
else
  says "kit without setup" "no timing group for sky130_fd_sc_hd__case_dff D from CLK setup_rising" "$work/no_setup.out"
fi
if report $cases/results "$work/absent.lib" "$work/absent.rst" > "$work/absent.out" 2>&1; then
  echo "FAIL: no kit Liberty: exit 0" >&2
  failures=$((failures + 1))
else
  says "no kit Liberty" "no kit Liberty $work/absent.lib" "$work/absent.out"
fi

exit $((failures > 0))
