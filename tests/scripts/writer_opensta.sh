#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# writer_opensta.sh  OpenSTA's constraint lookups on the written tables
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/liberty_writer
results=$cases/results/extracted/tt/dfxtp_4
tolerance=0.0001   # ns, that is 0.1 ps

fail() { echo "FAIL: $*" >&2; exit 1; }

command -v sta > /dev/null || fail "sta is not on PATH"
[ -n "${SNEAKPULSE:-}" ] && [ -x "$SNEAKPULSE" ] || fail "SNEAKPULSE does not name the sneakpulse binary"

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$root"

"$SNEAKPULSE" flow/write_liberty.tcl -cells dfxtp_4 -results "$cases/results" -out "$work/tt" \
  > "$work/write.log" 2>&1 || { cat "$work/write.log" >&2; fail "write_liberty.tcl stopped with an error"; }

LIBERTY=$work/tt/dfxtp_4.lib sta -no_init -no_splash -exit "$cases/constraint_opensta.tcl" > "$work/sta.log" 2>&1 \
  || { cat "$work/sta.log" >&2; fail "sta stopped with an error"; }
if grep -E -q 'Warning|Error' "$work/sta.log"; then
  cat "$work/sta.log" >&2
  fail "sta reported an error or warning"
fi

# Setup is printed as the required time it takes away, hold as the time it
# adds. Clock 0.37 ns and data 0.7 ns, and an ideal clock for pulse_ideal.
awk '
  /^point / { name = $2 "_" $3; next }
  /library setup time/ { print name, -$1; next }
  /library hold time/ { print name, $1; next }
  /required pulse width/ { print name, $1; next }
' "$work/sta.log" > "$work/opensta"
[ "$(wc -l < "$work/opensta")" -eq 8 ] || { cat "$work/sta.log" >&2; fail "could not read eight values from sta"; }

# The project's lookup of the result tables at the same slews
cat > "$work/ours.tcl" <<EOF
proc result {name} {
    set channel [open $results/\$name.tcl]
    set text [read \$channel]
    close \$channel
    return \$text
}
foreach name {setup_rise setup_fall hold_rise hold_fall} {
    set table [result \$name]
    puts "\$name [lookup_table -index_1 [dict get \$table index_1] -index_2 [dict get \$table index_2] \
                      -values [dict get \$table values] -at {0.37 0.7}]"
}
set width [result min_pulse_width]
foreach {name level slew} {pulse_high high 0.37 pulse_low low 0.37 pulse_ideal_high high 0 pulse_ideal_low low 0} {
    puts "\$name [lookup_table -index_1 [dict get \$width index_1] \
                      -values [lmap value [dict get \$width \$level] {list \$value}] -at \$slew]"
}
EOF
"$SNEAKPULSE" "$work/ours.tcl" > "$work/ours" || fail "sneakpulse lookup failed"

status=0
while read -r name opensta; do
  ours=$(awk -v name="$name" '$1 == name { print $2 }' "$work/ours")
  [[ -n $ours ]] || fail "no project lookup for $name"
  if awk -v a="$ours" -v b="$opensta" -v t="$tolerance" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; then
    echo "PASS: $name: sneakpulse $ours ns, OpenSTA $opensta ns"
  else
    echo "FAIL: $name: sneakpulse $ours ns, OpenSTA $opensta ns"
    status=1
  fi
done < "$work/opensta"
exit $status
