#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plain_matches_signoff.sh  plain netlist against signoff's kit schematic
# ----------------------------------------------------------------------------
set -uo pipefail
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

cells=(dfxtp_4 dfxtp_1)
work=build/test/plain_netlist
name=plain_netlist_test
failures=0

command -v signoff > /dev/null || { echo "FAIL signoff is not on PATH"; exit 1; }
rm -rf "$work" "build/signoff/$name"
mkdir -p "$work"

# With no netlist key, signoff simulates the kit's schematic of each cell and
# writes it under netlists/. The logic check is enough to make it write them.
# The committed library serves only as the lib that names the cells.
cat > "$work/$name.toml" <<TOML
include = "signoff/plain.limits.toml"
name = "$name"

[library]
cells = [$(printf '"sky130_fd_sc_hd__%s", ' "${cells[@]}" | sed 's/, $//')]

[[corner]]
name = "tt"
lib  = ["liberty/tt/*.lib"]
TOML
if ! signoff run "$work/$name.toml" --only logic > "$work/signoff.out" 2>&1; then
  echo "FAIL signoff run --only logic"
  cat "$work/signoff.out"
  exit 1
fi

# Subcircuit lines, blanks squeezed and the name after .ends dropped
lines() {
  awk '/^\.subckt/ { inside = 1 }
       inside { $1 = $1; if ($1 == ".ends") { print ".ends"; exit } print }' "$1"
}

for cell in "${cells[@]}"; do
  ours=$work/$cell.spice
  theirs=build/signoff/$name/netlists/sky130_fd_sc_hd__$cell.schematic.spice
  if ! tclsh extract/plain.tcl "$cell" "$ours" > /dev/null; then
    echo "FAIL $cell: extract/plain.tcl"
    failures=$((failures + 1))
    continue
  fi
  if [[ ! -s $theirs ]]; then
    echo "FAIL $cell: signoff wrote no $theirs"
    failures=$((failures + 1))
    continue
  fi
  if diff <(lines "$ours") <(lines "$theirs") > "$work/$cell.diff"; then
    echo "ok $cell: $(lines "$ours" | grep -c '^X') devices, the same lines as signoff's"
  else
    echo "FAIL $cell: netlists differ"
    cat "$work/$cell.diff"
    failures=$((failures + 1))
  fi
done
rm -rf "build/signoff/$name"
exit $((failures > 0))
