#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# nets_spef.sh  nets flow on the two-wire fixture, read by OpenSTA
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
case_dir=tests/cases/nets/two_wire_magic
work=build/test/nets_spef
rm -rf "$work"
mkdir -p "$work"

fail() { echo "FAIL $*"; exit 1; }

command -v sta > /dev/null || fail "sta is not on PATH"

# The committed SPEF was written by this command, run from the project root
flow() {
  local dir=$1 spef=$2 report=$3
  shift 3
  "$SNEAKPULSE" flow/nets.tcl -dir "$dir" -block two_wire -def "$case_dir/two_wire.def" \
    -nets "victim aggressor" -spef "$spef" -report "$report" -ground first_pass "$@"
}

read_spef() {
  local spef=$1 net=$2 total=$3 chosen=${4:-victim aggressor} pins=${5:-}
  NETS_VERILOG=$case_dir/two_wire.v NETS_TOP=two_wire NETS_SPEF=$spef NETS_CHOSEN=$chosen \
    NETS_NET=$net NETS_TOTAL_PF=$total NETS_PIN_PF=$pins sta -no_init -no_splash -exit sta/read_spef.tcl
}

# A net's figure in the report, by the column's name
figure() {
  awk -v net="$1" -v name="$2" '$1 == "net" { for (i = 1; i <= NF; ++i) if ($i == name) column = i }
                                $1 == net && column { printf "%.9g", $column / 1000 }' "$3"
}

# ----------------------------------------------------------------------------
# Nets written and read
# ----------------------------------------------------------------------------
flow "$case_dir" "$work/two_wire.spef" "$work/report.txt" > "$work/flow.log" 2>&1 \
  || { cat "$work/flow.log"; fail "nets flow stopped on the two-wire fixture"; }
cat "$work/report.txt"
python3 tools/net_split.py "$case_dir" two_wire "$case_dir/two_wire.def" "victim aggressor" "$work/report.txt" \
  > "$work/split.txt" 2>&1 || { cat "$work/split.txt"; fail "the report's views differ from tools/net_split.py"; }
tail -n 1 "$work/split.txt"
cmp -s "$work/two_wire.spef" "$case_dir/two_wire.spef" \
  || fail "$case_dir/two_wire.spef differs from the flow's; remake it with flow/nets.tcl as this script runs it"

for net in victim aggressor; do
  total=$(figure $net timing_fF "$work/report.txt")
  [[ -n $total ]] || fail "report names no $net"
  read_spef "$work/two_wire.spef" $net "$total" > "$work/sta_$net.log" 2>&1 \
    || { cat "$work/sta_$net.log"; fail "OpenSTA on the written SPEF, net $net"; }
  cat "$work/sta_$net.log"
done

# OpenSTA's bound, just inside and just past
total=$(figure victim timing_fF "$work/report.txt")
read_spef "$work/two_wire.spef" victim "$(awk -v t="$total" 'BEGIN { printf "%.9g", t * (1 + 0.9e-5) }')" \
  > "$work/inside.log" 2>&1 || { cat "$work/inside.log"; fail "total 0.9e-5 apart rejected"; }
if read_spef "$work/two_wire.spef" victim "$(awk -v t="$total" 'BEGIN { printf "%.9g", t * (1 + 1.1e-5) }')" \
     > "$work/past.log" 2>&1; then
  cat "$work/past.log"; fail "total 1.1e-5 apart passed"
fi

# The victim's one sink is snk_victim/A of inv_2. Its fall and rise
# capacitance are read here from the kit's tt Liberty text by line: OpenSTA's
# pin capacitance must be that range and its total the timing view plus it.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read -r fall rise < <(sed -n '/cell ("sky130_fd_sc_hd__inv_2")/,/cell ("sky130_fd_sc_hd__inv_4")/p' "$liberty" \
  | sed -n '/pin ("A")/,/pin ("Y")/p' \
  | awk '$1 == "fall_capacitance" { fall = $3 } $1 == "rise_capacitance" { rise = $3 }
         END { gsub(/;/, "", fall); gsub(/;/, "", rise); print fall, rise }')
[[ -n $fall && -n $rise ]] || fail "no capacitance of inv_2 A in $liberty"
pins=$(bash tools/sink_pin_cap.sh "$work/two_wire.spef" victim "$liberty") || fail "sink_pin_cap.sh on victim"
awk -v pins="$pins" -v fall="$fall" -v rise="$rise" 'BEGIN { split(pins, p, " ")
  exit !(p[1] == (fall < rise ? fall : rise) + 0 && p[2] == (fall < rise ? rise : fall) + 0) }' \
  || fail "sink_pin_cap.sh gave '$pins' for victim, the Liberty text $fall and $rise"
echo "ok   victim's sink pin capacitance $pins pF, the Liberty text's fall $fall and rise $rise"
read_spef "$work/two_wire.spef" victim "$total" "victim aggressor" "$pins" > "$work/pins.log" 2>&1 \
  || { cat "$work/pins.log"; fail "OpenSTA's total against the timing view plus the sink's Liberty capacitance"; }
tail -n 1 "$work/pins.log"
doubled=$(awk -v pins="$pins" 'BEGIN { split(pins, p, " "); printf "%.9g %.9g", 2 * p[1], 2 * p[2] }')
if read_spef "$work/two_wire.spef" victim "$total" "victim aggressor" "$doubled" > "$work/doubled.log" 2>&1; then
  cat "$work/doubled.log"; fail "twice the sink's pin capacitance passed"
fi
swapped=$(awk -v pins="$pins" 'BEGIN { split(pins, p, " "); printf "%.9g %.9g", p[2], p[1] }')
if read_spef "$work/two_wire.spef" victim "$total" "victim aggressor" "$swapped" > "$work/swapped.log" 2>&1; then
  cat "$work/swapped.log"; fail "the sink's fall and rise capacitance swapped passed"
fi

# sink_pin_cap.sh on a net that is not there, a Liberty file in fF and a
# missing file
if bash tools/sink_pin_cap.sh "$work/two_wire.spef" nonet "$liberty" > /dev/null 2>&1; then
  fail "sink_pin_cap.sh passed on a net the SPEF lacks"
fi
sed 's/capacitive_load_unit(1.0000000000, "pf")/capacitive_load_unit(1.0000000000, "ff")/' "$liberty" > "$work/ff.lib"
if bash tools/sink_pin_cap.sh "$work/two_wire.spef" victim "$work/ff.lib" > /dev/null 2>&1; then
  fail "sink_pin_cap.sh passed on a Liberty file in fF"
fi
if bash tools/sink_pin_cap.sh "$work/two_wire.spef" victim "$work/none.lib" > /dev/null 2>&1; then
  fail "sink_pin_cap.sh passed on a missing Liberty file"
fi

# A garbled capacitance in the Liberty text, a cell it lacks and a garbled
# *I line of the SPEF
awk '/cell \("sky130_fd_sc_hd__inv_2"\)/ { cell = 1 } cell && /rise_capacitance/ && !done { sub(/0\.0046420000/, "0.00464x"); done = 1 } { print }' \
  "$liberty" > "$work/garbled.lib"
grep -q '0.00464x' "$work/garbled.lib" || fail "garbled Liberty case not made"
if bash tools/sink_pin_cap.sh "$work/two_wire.spef" victim "$work/garbled.lib" > "$work/garbled_lib.log" 2>&1; then
  fail "sink_pin_cap.sh passed on a garbled capacitance"
fi
grep -q "'0.00464x' is not a number" "$work/garbled_lib.log" || { cat "$work/garbled_lib.log"; fail "the garbled capacitance is not named"; }
sed 's/sky130_fd_sc_hd__inv_2/sky130_fd_sc_hd__nokit_2/' "$work/two_wire.spef" > "$work/nokit_cell.spef"
if bash tools/sink_pin_cap.sh "$work/nokit_cell.spef" victim "$liberty" > /dev/null 2>&1; then
  fail "sink_pin_cap.sh passed on a cell the Liberty file lacks"
fi
sed 's/^\*I snk_victim:A I \*D .*/*I snk_victim:A I/' "$work/two_wire.spef" > "$work/garbled_conn.spef"
grep -q '^\*I snk_victim:A I$' "$work/garbled_conn.spef" || fail "garbled *I case not made"
if bash tools/sink_pin_cap.sh "$work/garbled_conn.spef" victim "$liberty" > /dev/null 2>&1; then
  fail "sink_pin_cap.sh passed on a garbled *I line"
fi

# OpenSTA's pin capacitance against the Liberty sum, just inside and just
# past its bound both ways
for factor in 1.000009 0.999991 1.000011 0.999989; do
  scaled=$(awk -v pins="$pins" -v f=$factor 'BEGIN { split(pins, p, " "); printf "%.12g %.12g", p[1] * f, p[2] * f }')
  if read_spef "$work/two_wire.spef" victim "$total" "victim aggressor" "$scaled" > "$work/pins_$factor.log" 2>&1; then
    verdict=pass
  else
    verdict=fail
  fi
  case $factor in
    1.000009 | 0.999991) [[ $verdict == pass ]] || { cat "$work/pins_$factor.log"; fail "pin capacitance x $factor rejected"; } ;;
    *) [[ $verdict == fail ]] || { cat "$work/pins_$factor.log"; fail "pin capacitance x $factor passed"; } ;;
  esac
done
echo "ok   OpenSTA's pin capacitance within 0.9e-5 of the Liberty sum passes and 1.1e-5 fails, both ways"

# A chosen net left out of the SPEF is not annotated
awk '/^\*D_NET aggressor/ { skip = 1 } !skip { print } /^\*END/ { skip = 0 }' "$work/two_wire.spef" \
  > "$work/victim_only.spef"
if read_spef "$work/victim_only.spef" victim "$total" > "$work/unannotated.log" 2>&1; then
  cat "$work/unannotated.log"; fail "a SPEF without aggressor passed"
fi
grep -q 'net aggressor is not annotated' "$work/unannotated.log" \
  || { cat "$work/unannotated.log"; fail "the unannotated net is not named"; }

# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
expect_failure() {
  local name=$1 pattern=$2
  shift 2
  if "$@" > "$work/$name.log" 2>&1; then cat "$work/$name.log"; fail "$name passed"; fi
  grep -q -- "$pattern" "$work/$name.log" || { cat "$work/$name.log"; fail "$name: no '$pattern'"; }
}

cp -r "$case_dir" "$work/missing"
rm "$work/missing/pass1/two_wire.ext"
expect_failure missing_ext "missing/pass1/two_wire.ext is missing" \
  flow "$work/missing" "$work/missing.spef" "$work/missing.txt"

cp -r "$case_dir" "$work/garbled"
sed -i 's/^cap "victim" "aggressor" 11332.7$/cap "victim" "aggressor" 11332.7 pF/' "$work/garbled/pass1/two_wire.ext"
grep -q '11332.7 pF' "$work/garbled/pass1/two_wire.ext" || fail "garbled case not made"
expect_failure garbled "garbled/pass1/two_wire.ext:[0-9]*: cap line" \
  flow "$work/garbled" "$work/garbled.spef" "$work/garbled.txt"

# Without Magic's netlist of a pass the files cannot be held to it
cp -r "$case_dir" "$work/no_netlist"
rm "$work/no_netlist/flat/two_wire.spice"
expect_failure no_netlist "no_netlist/flat/two_wire.spice, Magic's netlist of the run that wrote .* is missing" \
  flow "$work/no_netlist" "$work/no_netlist.spef" "$work/no_netlist.txt"

expect_failure ground_source "neither extresist nor first_pass" \
  flow "$case_dir" "$work/nokit.spef" "$work/nokit.txt" -ground nokit

# No cells extracted on their own: the pin-part check cannot run
cp -r "$case_dir" "$work/no_cells"
rm -r "$work/no_cells/cells"
expect_failure no_cells "no_cells/cells, the cells extracted on their own, is missing" \
  flow "$work/no_cells" "$work/no_cells.spef" "$work/no_cells.txt"
mkdir "$work/no_cells/cells"
expect_failure empty_cells "no extraction of cell sky130_fd_sc_hd__inv_2 on its own" \
  flow "$work/no_cells" "$work/no_cells.spef" "$work/no_cells.txt"

cat > "$work/unchecked.tcl" <<TCL
read_nets -pass1 $case_dir/pass1/two_wire.ext -flat $case_dir/flat/two_wire.ext -pass2 $case_dir/pass2/two_wire.ext \
  -res $case_dir/pass2/two_wire.res.ext -def $case_dir/two_wire.def \
  -lef $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef -nets {victim aggressor}
write_spef $work/unchecked.spef
TCL
expect_failure unchecked "the nets have not been checked" "$SNEAKPULSE" "$work/unchecked.tcl"
[[ ! -e $work/unchecked.spef ]] || fail "write_spef wrote nets that were not checked"

echo "nets_spef: two-wire nets written, read by OpenSTA and matched; spoilt inputs fail"
