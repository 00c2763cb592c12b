#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plain_signoff.sh  signoff runs of the plain library
# ----------------------------------------------------------------------------
set -uo pipefail

if (($# != 1)); then
  echo "usage: bash tools/plain_signoff.sh \"CELL ...\"" >&2
  exit 2
fi
cells=$1
config=signoff/plain.toml
lib_dir=build/liberty/plain/tt
csv=build/signoff/plain/models/reference.tt.csv
work=build/plain
mkdir -p "$work"

command -v signoff > /dev/null || { echo "plain: signoff is not on PATH" >&2; exit 1; }
commit=$(git describe --always --dirty --abbrev=7) || { echo "plain: no git commit" >&2; exit 1; }
run="signoff run $config --only reference in make plain on commit $commit"

# Measuring run
# Only the reference check is run, because the cells that stay are judged
# whole by the second run. Its verdict is expected to miss while a cell
# above the bound is still in the library, so only its figures are read.
echo "plain: signoff run $config --only reference"
signoff run "$config" --only reference 2>&1 | tee "$work/measure.log"
status=${PIPESTATUS[0]}
if ((status > 1)); then
  echo "plain: the measuring run could not read $config (exit $status)" >&2
  exit 1
fi
[[ -f $csv ]] || { echo "plain: the measuring run wrote no $csv" >&2; exit 1; }
# signoff empties its folder on every run, so the figures are kept here
cp "$csv" "$work/reference.tt.csv"

# Medians and left-out cells
tclsh flow/plain_medians.tcl -csv "$work/reference.tt.csv" -lib_dir "$lib_dir" -cells "$cells" \
  -limits signoff/plain.limits.toml -run "$run" | tee "$work/medians.txt"
((PIPESTATUS[0] == 0)) || exit 1

# Judging run
echo "plain: signoff run $config"
signoff run "$config" 2>&1 | tee "$work/signoff.log"
bash tools/plain_verdict.sh "$work/signoff.log" "$lib_dir"
