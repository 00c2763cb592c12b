#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# yosys_map.sh  Yosys maps the register design on the test library
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/liberty_writer

fail() { echo "FAIL: $*" >&2; exit 1; }

command -v yosys > /dev/null || fail "yosys is not on PATH"
[ -n "${SNEAKPULSE:-}" ] && [ -x "$SNEAKPULSE" ] || fail "SNEAKPULSE does not name the sneakpulse binary"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

map() {
  yosys -q -c synth/map.tcl -- "$1" > "$2" 2>&1
}

"$SNEAKPULSE" flow/write_liberty.tcl -corner tt -kind extracted -cells "dfxtp_4 dfxtp_1" \
  -results "$cases/results" -out "$work/tt" > "$work/write.log" 2>&1 \
  || { cat "$work/write.log" >&2; fail "write_liberty.tcl stopped with an error"; }

# Every flop of the design maps, with no generic cell left
map "$work/tt" "$work/map.log" || { cat "$work/map.log" >&2; fail "mapping onto the written library failed"; }
grep -q 'map: 11 flip-flops of registers.v mapped onto 2 Liberty files' "$work/map.log" \
  || { cat "$work/map.log" >&2; fail "map.tcl did not report the 11 flops mapped"; }
if grep -i -q 'warning' "$work/map.log"; then
  cat "$work/map.log" >&2
  fail "Yosys warned while reading or mapping the written library"
fi

# A library without a flip-flop must fail
if map "$cases/no_flop" "$work/no_flop.log"; then
  cat "$work/no_flop.log" >&2
  fail "mapping passed on a library with no flip-flop"
fi
grep -q -E 'cannot be legalized|generic flip-flops' "$work/no_flop.log" \
  || { cat "$work/no_flop.log" >&2; fail "mapping failed for another reason than the missing flop"; }

# The kit library is refused by its name
mkdir "$work/kit"
printf 'library ("sky130_fd_sc_hd__tt_025C_1v80") {\n}\n' > "$work/kit/kit.lib"
if map "$work/kit" "$work/kit.log"; then fail "mapping passed with the kit library"; fi
grep -q 'is the kit library' "$work/kit.log" || { cat "$work/kit.log" >&2; fail "kit library not named"; }

echo "yosys_map: 11 flops mapped with no generic flop left; no-flop and kit libraries fail"
