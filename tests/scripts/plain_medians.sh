#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plain_medians.sh  plain cells left out by their median error
# ----------------------------------------------------------------------------
set -uo pipefail
cases=tests/cases/plain
work=build/test/plain_medians
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "ok: $1"; }
miss() { echo "FAIL: $1" >&2; failures=$((failures + 1)); }

# A fresh library folder with a file for each cell named
library() {
  local folder=$work/$1
  shift
  rm -rf "$folder"
  mkdir -p "$folder"
  for cell in "$@"; do echo "library of $cell" > "$folder/$cell.lib"; done
  echo "$folder"
}

medians() {
  local csv=$1 folder=$2
  shift 2
  tclsh flow/plain_medians.tcl -csv "$csv" -lib_dir "$folder" -cells "case_a case_b" \
    -limits $cases/limits.toml -run "a made-up run" "$@"
}

contains() {
  local name=$1 text=$2 file=$3
  if grep -qF -- "$text" "$file"; then pass "$name"; else miss "$name: no '$text' in $file"; fi
}

# Must fail, name the fault and leave the library as it was
must_fail() {
  local name=$1 expected=$2 csv=$3
  shift 3
  local folder
  folder=$(library "$name" case_a case_b)
  if medians "$csv" "$folder" "$@" > "$work/$name.out" 2>&1; then
    miss "$name: exit 0"
  else
    contains "$name" "$expected" "$work/$name.out"
  fi
  [[ -f $folder/case_a.lib && -f $folder/case_b.lib && ! -e $folder/left_out.txt ]] \
    || miss "$name: the library folder was changed"
}

# case_a: 40, 10, 25.01% gives 25.01%, just past 25. case_b: 24.99, 50, 5%
# gives 24.99%, just under. Their constraint rows (800 and 90%) must not count.
for file in two_cells.csv two_cells_reversed.csv; do
  folder=$(library "$file" case_a case_b)
  if ! medians $cases/$file "$folder" > "$work/$file.out" 2>&1; then
    miss "$file: exit status"
    cat "$work/$file.out" >&2
    continue
  fi
  contains "$file: case_a past the bound" "case_a              3     25.01%  left out" "$work/$file.out"
  contains "$file: case_b under the bound" "case_b              3     24.99%  kept" "$work/$file.out"
  [[ ! -e $folder/case_a.lib ]] && pass "$file: case_a.lib removed" || miss "$file: case_a.lib stays"
  [[ -f $folder/case_b.lib ]] && pass "$file: case_b.lib kept" || miss "$file: case_b.lib removed"
  contains "$file: listed" "case_a  median error 25.01% of 3 delay and slew entries against the kit's tt tables, above the bound of 25%, measured by a made-up run" "$folder/left_out.txt"
  if grep -q '^case_b' "$folder/left_out.txt"; then miss "$file: case_b listed"; else pass "$file: case_b not listed"; fi
done

# Exactly at the bound is within it
folder=$(library at_bound case_a case_b)
medians $cases/at_bound.csv "$folder" > "$work/at_bound.out" 2>&1 || miss "at_bound: exit status"
contains "at the bound" "case_a              1     25.00%  kept" "$work/at_bound.out"
[[ -f $folder/case_a.lib && -f $folder/case_b.lib ]] && pass "at the bound: both kept" || miss "at the bound: a file removed"
contains "at the bound: none left out" "left out: none" "$work/at_bound.out"

# A cell that the Liberty writer left out is not looked for, and stays listed
folder=$(library writer case_b)
echo "case_a  cell_rise misses the arc bound" > "$folder/left_out.txt"
medians $cases/no_case_a.csv "$folder" > "$work/writer.out" 2>&1 || miss "writer: exit status"
contains "writer's cell reported" "left out by the Liberty writer" "$work/writer.out"
contains "writer's line kept" "case_a  cell_rise misses the arc bound" "$folder/left_out.txt"

# Missing and garbled inputs
must_fail no_cell "no delay or slew entry of sky130_fd_sc_hd__case_a" $cases/no_case_a.csv
must_fail constraints_only "no delay or slew entry of sky130_fd_sc_hd__case_a" $cases/constraints_only.csv
must_fail missing_csv "no file $cases/absent.csv" $cases/absent.csv
must_fail empty "empty.csv is empty" $cases/empty.csv
must_fail short_line "short_line.csv:2: 6 fields, expected 7" $cases/short_line.csv
must_fail garbled_number "garbled_number.csv:2: own_ps '1x40'" $cases/garbled_number.csv
must_fail no_own_column "no column 'own_ps'" $cases/no_own_column.csv
must_fail unknown_table "unknown_table.csv:6: unknown table 'cell_delay'" $cases/unknown_table.csv
must_fail other_cell "cell 'sky130_fd_sc_hd__case_c' is not one of the cells judged" $cases/other_cell.csv
must_fail zero_kit "zero_kit.csv:6: kit_ps is zero" $cases/zero_kit.csv
must_fail no_bound "no reference_plain_pct" $cases/two_cells.csv -limits $cases/no_bound.toml
must_fail no_run "-run is missing" $cases/two_cells.csv -run ""

# A cell with neither a library file nor a line in the list
folder=$(library neither case_b)
if medians $cases/no_case_a.csv "$folder" > "$work/neither.out" 2>&1; then
  miss "neither: exit 0"
else
  contains "neither" "case_a has no $folder/case_a.lib and is not in $folder/left_out.txt" "$work/neither.out"
fi

exit $((failures > 0))
