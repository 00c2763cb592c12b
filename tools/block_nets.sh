#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# block_nets.sh  routed block's nets checked, written and read
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

sneakpulse=${SNEAKPULSE:-build/cmake/sneakpulse}
folder=${RCNETS_FOLDER:-build/rcnets}
committed=${RCNETS_REFERENCE:-tests/cases/nets/block.spef}

fail() { echo "block_nets: $*" >&2; exit 1; }

# --reference makes the committed SPEF again, after every check but the
# comparison with it
mode=check
generator="make rcnets (tools/block_nets.sh)"
case ${1:-} in
  "") ;;
  --reference) mode=reference generator="make rcnets-reference (tools/block_nets.sh)" ;;
  *) fail "usage: bash tools/block_nets.sh [--reference]" ;;
esac

for path in "$sneakpulse" "$folder/chosen.txt" "$folder/block/pass1/block.ext" nets/block.def \
            nets/block_routed.v; do
  [[ -e $path ]] || fail "$path is missing (run make extract-nets first)"
done
[[ $mode == reference || -e $committed ]] || fail "$committed is missing (make it with make rcnets-reference)"
command -v sta > /dev/null || fail "sta is not on PATH"
mapfile -t chosen < "$folder/chosen.txt"
((${#chosen[@]} > 0)) || fail "$folder/chosen.txt names no net"

# This run's SPEF and report keep these names until every check below has
# passed, so that a failed run leaves the earlier files as they were
spef=$folder/block.spef
report=$folder/report.txt
new_spef=$folder/block.new.spef
new_report=$folder/report.new.txt
rm -f "$new_spef" "$new_report"

# ----------------------------------------------------------------------------
# Read, four checks, SPEF
# ----------------------------------------------------------------------------
# Reading holds each extraction to Magic's netlist of the same run
if ! "$sneakpulse" flow/nets.tcl -dir "$folder/block" -block block -def nets/block.def \
       -nets "${chosen[*]}" -ground first_pass -spef "$new_spef" -report "$new_report" \
       -generator "$generator"; then
  [[ -e $new_report ]] && fail "nets flow stopped; this run's report is $new_report"
  fail "nets flow stopped"
fi
cat "$new_report"

# The report's views against a second reading of the same files
python3 tools/net_split.py "$folder/block" block nets/block.def "${chosen[*]}" "$new_report" \
  > "$folder/split.txt" || { cat "$folder/split.txt"; fail "the report's views differ from tools/net_split.py"; }
tail -n 1 "$folder/split.txt"

# The committed SPEF is this run's own output, comments aside
if [[ $mode == check ]] && ! diff <(grep -v '^//' "$committed") <(grep -v '^//' "$new_spef") > "$folder/spef.diff"; then
  head -20 "$folder/spef.diff" >&2
  fail "$committed differs from this run's $new_spef (whole diff in $folder/spef.diff); when the change" \
       "is meant, make the reference again with make rcnets-reference and commit it"
fi

# ----------------------------------------------------------------------------
# OpenSTA on the routed netlist, every chosen net against the reader's total
# ----------------------------------------------------------------------------
# The SPEF is the timing view, so OpenSTA's wire capacitance is that view's
# total, and its total capacitance adds the sinks' Liberty pin capacitance
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
for net in "${chosen[@]}"; do
  total=$(awk -v net="$net" '$1 == "net" { for (i = 1; i <= NF; ++i) if ($i == "timing_fF") column = i }
                             $1 == net && column { printf "%.9g", $column / 1000 }' "$new_report")
  [[ -n $total ]] || fail "the report names no $net"
  pins=$(bash tools/sink_pin_cap.sh "$new_spef" "$net" "$liberty") || fail "sink pins of $net"
  NETS_VERILOG=nets/block_routed.v NETS_TOP=block NETS_SPEF="$new_spef" \
    NETS_CHOSEN="${chosen[*]}" NETS_NET="$net" NETS_TOTAL_PF="$total" NETS_PIN_PF="$pins" \
    sta -no_init -no_splash -exit sta/read_spef.tcl > "$folder/sta_$net.log" 2>&1 \
    || { cat "$folder/sta_$net.log" >&2; fail "OpenSTA on $new_spef, net $net"; }
  tail -n 2 "$folder/sta_$net.log"
done

# ----------------------------------------------------------------------------
# Files into place
# ----------------------------------------------------------------------------
if [[ $mode == reference ]]; then
  cp "$new_spef" "$committed.new"
  mv -f "$committed.new" "$committed"
  echo "block_nets: $committed made again; commit it with git add -f"
fi
mv -f "$new_report" "$report"
mv -f "$new_spef" "$spef"
echo "block_nets: ${#chosen[@]} nets checked, written to $spef and read by OpenSTA"
