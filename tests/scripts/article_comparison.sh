#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# article_comparison.sh  article comparison on made-up Liberty files
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
cases=tests/cases/article
work=build/test/article_comparison
rm -rf "$work"
mkdir -p "$work"
failures=0

compare() {
  "$SNEAKPULSE" flow/article_comparison.tcl -lib "$1" -kit_lib "$2" -commit 1234abc -out "$3"
}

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

# A changed copy of one of the two files, which must fail and write nothing
must_fail() {
  local name=$1 expected=$2 which=$3 edit=$4
  local ours=$cases/ours.lib kit=$cases/kit.lib
  local changed=$work/$name.lib
  sed -e "$edit" $cases/$which.lib > "$changed"
  if [[ $which == ours ]]; then ours=$changed; else kit=$changed; fi
  if compare "$ours" "$kit" "$work/$name.rst" > "$work/$name.out" 2>&1; then
    echo "FAIL: $name: exit 0" >&2
    failures=$((failures + 1))
  elif grep -qF -- "$expected" "$work/$name.out"; then
    echo "ok: $name"
  else
    echo "FAIL: $name: no '$expected' in $work/$name.out" >&2
    failures=$((failures + 1))
  fi
  if [[ -e $work/$name.rst ]]; then
    echo "FAIL: $name: a page was written" >&2
    failures=$((failures + 1))
  fi
}

# Hand-worked rows at 0.01 ns on both axes. Ours 0.0600 and 0.1000, kit
# 0.0550 and 0.1100, article 0.0508 and 0.1033:
# rising  60.0 - 50.8 = +9.20 ps, 9.2 / 50.8 = +18.1%, 60 - 55 = +5.00 ps, 55 - 50.8 = +4.20 ps
# falling 100.0 - 103.3 = -3.30 ps, -3.2%, 100 - 110 = -10.00 ps, 110 - 103.3 = +6.70 ps
good=$work/good.rst
if ! compare $cases/ours.lib $cases/kit.lib "$good" > "$work/good.out" 2>&1; then
  echo "FAIL: good files: exit status" >&2
  cat "$work/good.out" >&2
  exit 1
fi
has_row "rising D" "rising | 0.0508 | 0.0550 | 0.0600 | +9.20 | +18.1 | +5.00 | +4.20" "$good"
has_row "falling D" "falling | 0.1033 | 0.1100 | 0.1000 | -3.30 | -3.2 | -10.00 | +6.70" "$good"
if head -n 1 "$good" | grep -q '^\.\. Generated file: written by flow/article_comparison.tcl'; then
  echo "ok: generated, on the first line"
else
  echo "FAIL: the first line does not say the file is generated" >&2
  failures=$((failures + 1))
fi
for text in "not a pass mark" "section Quick" "of commit 1234abc"; do
  if grep -qF "$text" "$good"; then echo "ok: says '$text'"; else
    echo "FAIL: no '$text'" >&2; failures=$((failures + 1)); fi
done

# Missing groups and files
must_fail no_setup_group "no timing group for sky130_fd_sc_hd__dfxtp_1 D from CLK setup_rising" \
  ours 's/"setup_rising"/"hold_rising"/'
must_fail no_fall_table "no fall_constraint table" ours 's/fall_constraint (/fall_transition (/'
must_fail kit_no_setup "kit_no_setup.lib: no timing group for sky130_fd_sc_hd__dfxtp_1 D from CLK setup_rising" kit 's/"setup_rising"/"hold_rising"/'
must_fail time_in_ps "time_unit is '1ps', not 1ns" ours 's/time_unit : "1ns"/time_unit : "1ps"/'
must_fail no_time_unit "0 time_unit attributes, expected 1" kit '/time_unit : "1ns"/d'
must_fail garbled "garbled.lib:45: expected ':' or '('" ours 's/^}$//; s/dfxtp_1") {/dfxtp_1") { no_close/'
if compare "$work/absent.lib" $cases/kit.lib "$work/absent.rst" > "$work/absent.out" 2>&1; then
  echo "FAIL: missing file: exit 0" >&2
  failures=$((failures + 1))
else
  grep -qF "our Liberty file $work/absent.lib is missing" "$work/absent.out" && echo "ok: missing file" \
    || { echo "FAIL: missing file: $(cat "$work/absent.out")" >&2; failures=$((failures + 1)); }
fi

exit $((failures > 0))
