#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# nets.sh  extracts chosen nets of a routed DEF with Magic
# ----------------------------------------------------------------------------
set -euo pipefail

if (($# != 3)); then
  echo "usage: bash extract/nets.sh DEF NETS OUT (NETS: a file, one net a line)" >&2
  exit 2
fi
def=$1
nets=$2
out=$3

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$root/extract/kit.bash"
require_kit nets.sh
pdk_root=$PDK_ROOT
magicrc=$pdk_root/sky130A/libs.tech/magic/sky130A.magicrc
techlef=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
lef=$pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef

die() {
  echo "nets.sh: $def: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
command -v magic > /dev/null || die "magic is not on PATH"
[[ -r $magicrc ]] || die "no magicrc $magicrc"
[[ -r $techlef ]] || die "no technology LEF $techlef"
[[ -r $lef ]] || die "no cell LEF $lef"
[[ -f $def && -r $def ]] || die "no such DEF"
[[ -f $nets && -r $nets ]] || die "no net list $nets"
grep -qE '^[[:space:]]*DESIGN[[:space:]]+[^[:space:]]+[[:space:]]*;' "$def" \
  || die "no DESIGN line, not a DEF"
grep -qE '^[[:space:]]*END[[:space:]]+DESIGN' "$def" || die "no END DESIGN, cut short"

# ----------------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------------
# A scratch folder of its own for every run, kept when the run fails
name=$(basename "$def" .def)
mkdir -p "$root/build/extract" "$(dirname "$out")"
out=$(cd "$(dirname "$out")" && pwd)/$(basename "$out")
def=$(cd "$(dirname "$def")" && pwd)/$(basename "$def")
nets=$(cd "$(dirname "$nets")" && pwd)/$(basename "$nets")
scratch=$(mktemp -d "$root/build/extract/nets-$name.XXXXXX")

# magic_run NAME SCRIPT: one Magic run in the scratch folder, its log
# (magicNAME.log) checked
magic_run() {
  local run=$1 script=$2 log=$scratch/magic$1.log status=0
  (
    cd "$scratch"
    NETS_PASS=$run NETS_DEF=$def NETS_LIST=$nets NETS_TECHLEF=$techlef NETS_LEF=$lef \
      CELLS_LIST=$scratch/cells.txt \
      magic -dnull -noconsole -rcfile "$magicrc" "$root/extract/$script" \
      < /dev/null > "$log" 2>&1
  ) || status=$?
  if ((status != 0)); then
    tail -n 20 "$log" >&2
    local reason
    reason=$(grep -E '^(nets|cells)\.tcl: ' "$log" | tail -n 1)
    die "$(run_name "$run"): Magic exited with status $status${reason:+: $reason} (log $log)"
  fi
  # Magic carries on after most faults, so its log is read as well. A DEF
  # warning counts, because a DEF that lost its semicolons reads with
  # warnings only. Each LEF and DEF read prints "This action cannot be
  # undone", which is no fault.
  local problems='error|cannot|couldn.t|creating new cell|segmentation|core dumped|abort'
  problems+='|DEF read.*\(warning\)'
  if grep -v '^This action cannot be undone\.$' "$log" | grep -qiE "$problems"; then
    grep -v '^This action cannot be undone\.$' "$log" | grep -iE "$problems" >&2
    die "$(run_name "$run"): Magic reported an error (log $log)"
  fi
}

run_name() {
  if [[ $1 == _cells ]]; then echo "cells on their own"; else echo "pass $1"; fi
}

start=$(date +%s.%N)
magic_run 1 nets.tcl
magic_run 2 nets.tcl
finish=$(date +%s.%N)

# ----------------------------------------------------------------------------
# Cells on their own
# ----------------------------------------------------------------------------
# Every cell that a use line of pass 1 names, fillers and taps included, is
# extracted alone with the same LEF, style and settings, so that its pin
# nodes and own cap lines stand apart from the block's merge corrections
design=$(awk '$1 == "DESIGN" { sub(/;$/, "", $2); print $2; exit }' "$def")
[[ -s $scratch/pass1/$design.ext ]] || die "empty or missing pass1/$design.ext (logs in $scratch)"
awk '$1 == "use" { print $2 }' "$scratch/pass1/$design.ext" | sort -u > "$scratch/cells.txt"
[[ -s $scratch/cells.txt ]] || die "pass1/$design.ext has no use line, so no cell to extract"
cells_start=$(date +%s.%N)
magic_run _cells cells.tcl
cells_finish=$(date +%s.%N)

# ----------------------------------------------------------------------------
# Checks of the written files
# ----------------------------------------------------------------------------
for file in members.txt summary.txt timing1.txt timing2.txt timing_cells.txt pass1 pass2 cells flat; do
  [[ -e $scratch/$file ]] || die "Magic wrote no $file (logs in $scratch)"
done
for file in pass1/$design.ext pass1/$design.spice flat/$design.ext flat/$design.spice pass2/$design.ext \
            pass2/$design.res.ext pass2/$design.spice; do
  [[ -s $scratch/$file ]] || die "empty or missing $file (logs in $scratch)"
done
# The summary names every chosen net once, each with a network
chosen=$(grep -vE '^[[:space:]]*(#|$)' "$nets" | awk '{ print $1 }' | sort)
listed=$(awk 'NR > 1 { print $1 }' "$scratch/summary.txt" | sort)
[[ $chosen == "$listed" ]] || die "summary.txt does not list the chosen nets (logs in $scratch)"
bare=$(awk 'NR > 1 && $2 != "yes" { print $1 }' "$scratch/summary.txt")
[[ -z $bare ]] || die "no resistor network for: $bare"
cells_check=$(bash "$root/extract/cells_match.sh" "$scratch" "$design" 2>&1) \
  || die "$cells_check (logs in $scratch)"

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
staged=$out.$$.tmp
rm -rf "$staged"
mkdir -p "$staged"
for file in pass1 flat pass2 cells members.txt summary.txt timing1.txt timing2.txt timing_cells.txt \
            magic1.log magic2.log magic_cells.log; do
  mv "$scratch/$file" "$staged/"
done
rm -rf "$out"
mv "$staged" "$out"
rm -rf "$scratch"

seconds=$(awk -v a="$start" -v b="$finish" 'BEGIN { printf "%.2f", b - a }')
cells_seconds=$(awk -v a="$cells_start" -v b="$cells_finish" 'BEGIN { printf "%.2f", b - a }')
count=$(awk 'NR > 1' "$out/summary.txt" | wc -l)
cells=$(awk '$1 == "cells" { print $2 }' "$out/timing_cells.txt")
echo "extracted $count nets of $design: $seconds s, and $cells cells on their own: $cells_seconds s, $out"
