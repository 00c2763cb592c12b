#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# unseen_fault.sh  unseen-point gate catches the setup rise/fall swap
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

: "${SNEAKPULSE:?set SNEAKPULSE to the sneakpulse binary}"
root=$(pwd)
patch_file=tests/faults/setup_rise_fall_swap.patch
cases=tests/cases/liberty_writer
work=$root/build/test/unseen_fault
copy=$work/copy
rm -rf "$work"
mkdir -p "$copy"

fail() { echo "FAIL $*"; exit 1; }

command -v git > /dev/null || fail "git is not on PATH"
command -v patch > /dev/null || fail "patch is not on PATH"

# ----------------------------------------------------------------------------
# Patched copy
# ----------------------------------------------------------------------------
# The project's files as they stand, built again with the patch; a debug
# build is enough and takes half the time
git ls-files -z --cached --others --exclude-standard | tar --null -cf - -T - | tar -xf - -C "$copy" \
  || fail "copy of the project"
(cd "$copy" && patch -p1 --forward < "$root/$patch_file") > "$work/patch.log" 2>&1 \
  || { cat "$work/patch.log"; fail "$patch_file does not apply"; }
[[ $(grep -c '^patching file' "$work/patch.log") -eq 1 ]] \
  && grep -q '^patching file src/liberty/writer.cpp$' "$work/patch.log" \
  || { cat "$work/patch.log"; fail "$patch_file touches more than the writer"; }
(cmake -S "$copy" -B "$copy/build/cmake" -DCMAKE_BUILD_TYPE=Debug \
   && cmake --build "$copy/build/cmake" --target sneakpulse -j "${JOBS:-2}") > "$work/build.log" 2>&1 \
  || { tail -n 40 "$work/build.log"; fail "patched copy does not build"; }

# ----------------------------------------------------------------------------
# Library of the patched writer, reported by the project's gate
# ----------------------------------------------------------------------------
# The gate's jobs are stood in for by results whose simulated values are the
# tables of the unpatched writer, so that no ngspice run is needed. The fault
# entry of signoff/sneakpulse.toml runs the real jobs.
(cd "$copy" && build/cmake/sneakpulse flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" \
   -results "$cases/results" -out "$work/liberty") > "$work/write.log" 2>&1 \
  || { cat "$work/write.log"; fail "patched writer stopped"; }
"$SNEAKPULSE" flow/write_liberty.tcl -cells "dfxtp_4 dfxtp_1" -results "$cases/results" \
  -out "$work/unpatched" > "$work/unpatched.log" 2>&1 \
  || { cat "$work/unpatched.log"; fail "writer stopped"; }
for cell in dfxtp_4 dfxtp_1; do
  for job in setup_rise setup_fall hold_rise hold_fall min_pulse_width_rise min_pulse_width_fall; do
    "$SNEAKPULSE" tests/scripts/lib/unseen_result.tcl -liberty "$work/liberty" -truth "$work/unpatched" \
      -cell $cell -job $job -out "$work/results/$cell/unseen_$job.tcl" \
      || fail "stand-in result of $cell $job"
  done
done

"$SNEAKPULSE" flow/check_unseen.tcl -cells "dfxtp_4 dfxtp_1" -liberty "$work/liberty" \
  -results "$work/results" > "$work/check.out" 2>&1
status=$?
cat "$work/check.out"
((status == 1)) || fail "check_unseen exit $status on the patched library, expected 1"

# Only dfxtp_4's setup tables miss
expected="dfxtp_4 setup rise MISS
dfxtp_4 setup fall MISS
dfxtp_4 hold rise PASS
dfxtp_4 hold fall PASS
dfxtp_4 min_pulse_width rise PASS
dfxtp_4 min_pulse_width fall PASS
dfxtp_1 setup rise PASS
dfxtp_1 setup fall PASS
dfxtp_1 hold rise PASS
dfxtp_1 hold fall PASS
dfxtp_1 min_pulse_width rise PASS
dfxtp_1 min_pulse_width fall PASS"
verdicts=$(awk '$1 ~ /^dfxtp_/ { print $1, $2, $3, $NF }' "$work/check.out")
[[ $verdicts == "$expected" ]] || fail "verdicts differ from the swap of dfxtp_4's setup table alone"

echo "unseen_fault: check_unseen catches $patch_file on dfxtp_4's setup tables alone"
