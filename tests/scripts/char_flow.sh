#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# char_flow.sh  job list and job runner failures
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
work=build/test/char/flow
rm -rf "$work"
mkdir -p "$work"
failures=0

check() {
  local what=$1
  shift
  if "$@"; then echo "pass: $what"; else echo "FAIL: $what"; failures=$((failures + 1)); fi
}

# Job list
"$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
  -out "$work/tt-extracted.mk" > "$work/jobs.out" 2>&1
check "jobs.tcl writes the make file" test -s "$work/tt-extracted.mk"
check "one rule a job" test "$(grep -c '^build/results/' "$work/tt-extracted.mk")" -eq 14
check "constraint jobs use the constraint deck" grep -q '^build/results/extracted/tt/dfxtp_4/hold_fall.tcl: $(SNEAKPULSE) build/netlist/extracted/dfxtp_4.spice decks/constraint.sp cells/dfxtp_4.tcl $(FLOW)$' "$work/tt-extracted.mk"
check "pulse job listed" grep -q 'flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_1 -job min_pulse_width -out \$@$' "$work/tt-extracted.mk"
check "rule prerequisites" grep -q '^build/results/extracted/tt/dfxtp_1/pin_capacitance.tcl: $(SNEAKPULSE) build/netlist/extracted/dfxtp_1.spice decks/pin_capacitance.sp cells/dfxtp_1.tcl $(FLOW)$' "$work/tt-extracted.mk"
check "rule command" grep -q 'flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job clock_to_q -out \$@$' "$work/tt-extracted.mk"
check "phony all" grep -q '^\.PHONY: all$' "$work/tt-extracted.mk"
make -f "$work/tt-extracted.mk" --eval='parsed: ; @echo parsed' parsed > "$work/make.out" 2>&1
check "make reads it" grep -qx parsed "$work/make.out"

! "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "nocell" -out "$work/bad.mk" \
  > "$work/bad.out" 2>&1
check "unknown cell fails" grep -q 'cells/nocell.tcl' "$work/bad.out"
check "unknown cell writes nothing" test ! -e "$work/bad.mk"

! "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1 dfxtp_4" -out "$work/bad.mk" \
  > "$work/twice.out" 2>&1
check "cell named twice fails with its name" \
  test "$(head -n 1 "$work/twice.out")" = 'jobs: dfxtp_4 is named more than once in "dfxtp_4 dfxtp_1 dfxtp_4"'
check "cell named twice writes nothing" test ! -e "$work/bad.mk"

! "$SNEAKPULSE" flow/jobs.tcl -corner tt -kind extracted -cells "dfxtp_4" -jobs "clock_to_q recovery" \
  -out "$work/bad.mk" > "$work/nojob.out" 2>&1
check "job the cell lacks fails" grep -q "dfxtp_4 has no job 'recovery'" "$work/nojob.out"
check "job the cell lacks writes nothing" test ! -e "$work/bad.mk"

! "$SNEAKPULSE" flow/jobs.tcl -corner nokit -kind extracted -cells "dfxtp_4" -out "$work/bad.mk" \
  > "$work/nokit.out" 2>&1
check "unknown corner fails" grep -q "unknown corner 'nokit'" "$work/nokit.out"

# Job runner
! "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -out "$work/x.tcl" \
  > "$work/missing.out" 2>&1
check "missing -job fails" grep -q -- '-job is missing' "$work/missing.out"

! "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job clock_to_q \
  -netlist "$work/no_such.spice" -out "$work/x.tcl" > "$work/nonetlist.out" 2>&1
check "missing netlist fails" grep -q 'missing input .*no_such.spice' "$work/nonetlist.out"

! "$SNEAKPULSE" flow/run_job.tcl -corner tt -kind extracted -cell dfxtp_4 -job pin_capacitance \
  -netlist tests/cases/char/wrong_cell.spice -run_root "$work/run" -out "$work/wrong.tcl" \
  > "$work/wrong.out" 2>&1
check "failed job names job and run folder" \
  grep -q 'job extracted-tt-dfxtp_4-pin_capacitance, load: ngspice: .*unknown subckt.*(deck and log kept in .*/flow/run/extracted-tt-dfxtp_4-pin_capacitance)' "$work/wrong.out"
check "failed job writes no result" test ! -e "$work/wrong.tcl"
check "failed job keeps deck" test -s "$work/run/extracted-tt-dfxtp_4-pin_capacitance/pin_capacitance.sp"
check "failed job keeps log" grep -q 'unknown subckt' "$work/run/extracted-tt-dfxtp_4-pin_capacitance/ngspice.log"
check "no temporary file left" test -z "$(ls "$work" | grep '\.tmp$')"

# Cell definitions with faults, and a kit that is not there
"$SNEAKPULSE" tests/cases/char/garbled_cell.tcl > "$work/garbled.out" 2>&1
check "garbled cells all refused" test "$(grep -c '^cell definition cells/garbled.tcl' "$work/garbled.out")" -eq 5
check "missing clock named" grep -q 'garbled.tcl has no clock$' "$work/garbled.out"
check "missing kit file named" grep -q 'kit spinit nokit.spinit cannot be read' "$work/garbled.out"
check "corner voltage unlike the kit's named" grep -q 'nom_voltage 1.800000 differs from the corner.s vdd 1.440000' "$work/garbled.out"
check "nothing accepted" test "$(grep -c accepted "$work/garbled.out")" -eq 0

[ "$failures" -eq 0 ] || { cat "$work"/*.out; exit 1; }
