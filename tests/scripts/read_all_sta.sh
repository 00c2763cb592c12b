#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# read_all_sta.sh  OpenSTA reads the written test library
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/liberty_writer

fail() { echo "FAIL: $*" >&2; exit 1; }

command -v sta > /dev/null || fail "sta is not on PATH"
[ -n "${SNEAKPULSE:-}" ] && [ -x "$SNEAKPULSE" ] || fail "SNEAKPULSE does not name the sneakpulse binary"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

read_all() {
  LIBERTY_DIR=$1 sta -no_init -no_splash -exit sta/read_all.tcl > "$2" 2>&1
}

# Two cells of one corner, each with its own library name
"$SNEAKPULSE" flow/write_liberty.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
  -results "$cases/results" -out "$work/tt" > "$work/write.log" 2>&1 \
  || { cat "$work/write.log" >&2; fail "write_liberty.tcl stopped with an error"; }
[ "$(ls "$work"/tt/*.lib | wc -l)" -eq 2 ] || fail "write_liberty.tcl did not write two files"

read_all "$work/tt" "$work/clean.log" \
  || { cat "$work/clean.log" >&2; fail "read_all.tcl failed on the written library"; }
grep -q 'read_all: 2 Liberty files' "$work/clean.log" \
  || { cat "$work/clean.log" >&2; fail "read_all.tcl did not read both files"; }
if grep -E -q 'Warning|Error' "$work/clean.log"; then
  cat "$work/clean.log" >&2
  fail "OpenSTA reported a warning or error on the written library"
fi

# Two files that share a library name must fail
if read_all "$cases/duplicate_name" "$work/duplicate.log"; then
  cat "$work/duplicate.log" >&2
  fail "read_all.tcl passed two files sharing a library name"
fi
grep -q 'library sneakpulse_duplicate already exists' "$work/duplicate.log" \
  || { cat "$work/duplicate.log" >&2; fail "read_all.tcl failed without OpenSTA's duplicate-name warning"; }

# An empty folder is no pass
mkdir "$work/empty"
if read_all "$work/empty" "$work/empty.log"; then fail "read_all.tcl passed an empty folder"; fi
grep -q 'holds no Liberty file' "$work/empty.log" || { cat "$work/empty.log" >&2; fail "empty folder not named"; }

echo "read_all_sta: written library read clean; duplicate names and an empty folder fail"
