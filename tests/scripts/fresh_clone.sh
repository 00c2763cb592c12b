#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# fresh_clone.sh  make lib and make check on a fresh clone
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

jobs=${JOBS:-$(nproc)}

# The clone's make must see what a new user's shell holds, not the make or
# the binary that runs this test
unset MAKEFLAGS MFLAGS MAKELEVEL SNEAKPULSE
work=build/test/fresh_clone
clone=$work/clone
failures=0

pass() { echo "ok   $*"; }
fail() {
  echo "FAIL $*"
  failures=$((failures + 1))
}

# The clone holds the committed HEAD. Changes not yet committed are not in it,
# so this test checks the last commit, not the working tree.
command -v git > /dev/null || { echo "FAIL git is not on PATH"; exit 1; }
head=$(git rev-parse HEAD) || { echo "FAIL the project root is not a git repository"; exit 1; }
rm -rf "$work"
mkdir -p "$work"
git clone -q . "$clone" && git -C "$clone" checkout -q --detach "$head" \
  || { echo "FAIL git clone of $head"; exit 1; }
echo "clone of $(git -C "$clone" log -1 --format='%h %s') in $clone, JOBS=$jobs, PDK_ROOT=$PDK_ROOT"

# timed NAME LOG COMMAND...: runs in the clone, prints the wall time
timed() {
  local name=$1 log=$2 start status
  shift 2
  start=$(date +%s)
  (cd "$clone" && "$@") > "$log" 2>&1
  status=$?
  echo "clone $name: $(($(date +%s) - start)) s wall, exit $status"
  return $status
}

# ----------------------------------------------------------------------------
# make lib, as the README gives it
# ----------------------------------------------------------------------------
# The cells are read from definitions that hold the clock-to-Q arc only. The
# whole library of both cells takes far longer than the CI budget allows, so
# this test runs every step of make lib on a clone but only the clock-to-Q
# and pin-capacitance jobs. Cells of a folder other than cells/ are never
# installed, so liberty/ must stay exactly as committed.
cell_dir=tests/cases/fresh_clone
if timed "make lib" "$work/lib.out" make lib JOBS="$jobs" CELL_DIR=$cell_dir; then
  pass "make lib"
else
  fail "make lib"
  tail -n 30 "$work/lib.out"
fi
grep -E '^[a-z]+-[a-z0-9]+-[a-z0-9_]+-[a-z_]+: (started|wrote)' "$work/lib.out"

cells=$(make -s -C "$clone" --eval='print-cells: ; @echo $(CELLS)' print-cells)
[[ -n $cells ]] || fail "no default CELLS read from the clone's Makefile"
for cell in $cells; do
  written=$clone/build/liberty/extracted/tt/$cell.lib
  if [[ ! -s $written ]]; then
    fail "$cell: no $written"
  elif ! grep -q "^wrote build/liberty/extracted/tt/$cell.lib " "$work/lib.out"; then
    fail "$cell: make lib did not report writing it"
  else
    pass "$cell: written in build/liberty/extracted/tt"
  fi
done

said="jobs: cells from $cell_dir, not cells/, so make lib writes build/liberty/extracted/tt only and leaves liberty/ as it is"
grep -qxF "$said" "$work/lib.out" && pass "job list: cells from $cell_dir not installed" \
  || fail "job list does not say that $cell_dir is not installed"
changed=$(git -C "$clone" status --porcelain --ignored --untracked-files=all -- liberty)
if [[ -z $changed ]] && git -C "$clone" diff --quiet HEAD -- liberty; then
  pass "liberty/ exactly as committed"
else
  fail "liberty/ changed: $changed"
fi

# ----------------------------------------------------------------------------
# make check, as the README gives it
# ----------------------------------------------------------------------------
# The clone's own make check would run this test again, and so on without
# end, so it is excluded there.
if timed "make check" "$work/check.out" make check JOBS="$jobs" CHECK_EXCLUDE=script.fresh_clone; then
  pass "make check"
else
  fail "make check"
  tail -n 30 "$work/check.out"
fi
grep -E '^[0-9]+% tests passed|^The following tests FAILED|Failed  *[0-9]|\*\*\*' "$work/check.out"
grep -qE 'Test +#[0-9]+: script\.fresh_clone ' "$work/check.out" \
  && fail "make check in the clone ran script.fresh_clone"

# ----------------------------------------------------------------------------
# make lib with no kit keeps everything
# ----------------------------------------------------------------------------
snapshot() {
  (cd "$clone" && find build/netlist build/results build/liberty liberty -type f | sort | xargs md5sum)
}
snapshot > "$work/earlier.md5"
if (cd "$clone" && PDK_ROOT=/nonexistent make lib JOBS="$jobs" CELL_DIR=$cell_dir > ../nokit.out 2> ../nokit.err); then
  fail "make lib passed with PDK_ROOT=/nonexistent"
else
  first=$(head -n 1 "$work/nokit.err")
  expected="jobs: PDK_ROOT=/nonexistent: no sky130A kit at /nonexistent/sky130A"
  [[ $first == "$expected" ]] && pass "no kit: $first" || fail "no kit: first error line '$first'"
fi
snapshot | cmp -s - "$work/earlier.md5" && pass "no kit: every earlier result unchanged" \
  || fail "no kit: earlier results changed"

if ((failures)); then
  echo "$failures fresh-clone checks failed, clone kept in $clone"
  exit 1
fi
rm -rf "$clone"
echo "make lib and make check pass on a fresh clone"
