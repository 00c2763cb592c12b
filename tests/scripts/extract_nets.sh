#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# extract_nets.sh  two-wire fixture by hand, the block cut short, failures
# ----------------------------------------------------------------------------
set -uo pipefail

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cases=tests/cases/nets
work=build/test/extract/nets
rm -rf "$work"
mkdir -p "$work"

scratch_pattern='build/extract/nets-[^/ ]+'
source tests/scripts/lib/expect.bash

# ----------------------------------------------------------------------------
# Fixtures up to date with their generator
# ----------------------------------------------------------------------------
python3 $cases/two_wire.py "$work/generated" > /dev/null || fail "$cases/two_wire.py"
for file in two_wire.def floating.def; do
  if cmp -s "$work/generated/$file" "$cases/$file"; then
    echo "ok   $cases/$file is what two_wire.py writes"
  else
    fail "$cases/$file differs from what two_wire.py writes"
  fi
done

# ----------------------------------------------------------------------------
# Extraction of the two wires
# ----------------------------------------------------------------------------
printf 'victim\naggressor\n' > "$work/two_wire.nets"
out=$work/two_wire
if bash extract/nets.sh $cases/two_wire.def "$work/two_wire.nets" "$out"; then
  for net in victim aggressor; do
    if awk -v net=$net '$1 == net && $2 == "yes" { found = 1 } END { exit !found }' \
        "$out/summary.txt"; then
      echo "ok   $net has a resistor network"
    else
      fail "$net has no resistor network in $out/summary.txt"
    fi
  done
  # Magic's SPICE names the sink pin's rnode after the net, so the sink and
  # the driver are one node there (design review R4). A SPICE node of the
  # sink pin's own name means that the finding no longer holds.
  spice=$out/pass2/two_wire.spice
  if [[ ! -s $spice ]]; then
    fail "no SPICE text $spice"
  elif awk '$1 ~ /^R/ { print $2; print $3 }' "$spice" | grep -qx 'snk_victim/A'; then
    fail "$spice has a node snk_victim/A of its own: design review R4 is to be read again"
  elif ! awk '$1 ~ /^R/ && ($2 == "victim" || $3 == "victim") { count++ } END { exit count < 2 }' "$spice"; then
    fail "$spice has fewer than two resistors on node victim"
  else
    echo "ok   Magic's SPICE joins snk_victim/A to the driver node victim"
  fi
else
  fail "extract/nets.sh on $cases/two_wire.def"
fi

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# Magic's figures are read from its own files: the grounded capacitance from
# the node line of each net in pass1/two_wire.ext, the coupling from the cap
# line between the two nets there, and the resistance from
# pass2/two_wire.res.ext, as the resistance between the two vias of a net.
cat > "$work/hand.py" << 'EOF'
import math
import re
import sys

folder = sys.argv[1]
LIMIT = 0.05

# Rules of sky130A.tech, extract style ngspice(), as ExtTech.c and
# ExtCouple.c of Magic 8.3 apply them. Lengths in um, capacitance in aF,
# resistance in ohm.
M1_AREA = 25.78           # defaultareacap allm1 metal1
M1_FRINGE = 40.57         # defaultperimeter allm1 metal1
M1_SIDEWALL = 44.0        # defaultsidewall allm1 metal1 44 0.25
M1_OFFSET = 0.25
LI_AREA = 36.99           # defaultareacap allli locali
LI_FRINGE = 40.70         # defaultperimeter allli locali
LI_SIDEWALL = 25.5        # defaultsidewall allli locali 25.5 0.14
LI_OFFSET = 0.14
M1_SHEET = 0.125          # resist (allm1)/metal1 125 (mohm/sq)
MCON = 9.3                # contact mcon 9300 (mohm)


# Sidewall coupling of two facing edges of length run at spacing s. Each
# edge adds half of sidewall * run / (s + offset), so the pair adds it whole.
def sidewall(cap, offset, run, s):
    return cap * run / (s + offset)


# Fringe of an edge that still reaches the substrate when a shape of the
# same plane lies at distance d within the side halo (8 um). The halo
# multiplier is 0.02 times the layer's area capacitance (FRINGE_MULT).
def kept(area_cap, d):
    return 2 / math.pi * math.atan(0.02 * area_cap * d)


# Geometry of tests/cases/nets/two_wire.py. Every via is an L1M1_PR: a met1
# pad 0.29 by 0.23 um and an li1 pad 0.17 um square.
W = 0.14
PAD_X, PAD_Y, LI = 0.29, 0.23, 0.17
VIA_X = (0.73, 102.85)               # driver Y pin, sink A pin
VICTIM_Y, AGGRESSOR_Y, RUN_Y = 1.20, 4.24, 1.48
JOG_X = (2.0, 102.0)
SPACE = RUN_Y - VICTIM_Y - W          # 0.14, minimum spacing

victim_length = VIA_X[1] - VIA_X[0]
aggressor_segments = [JOG_X[0] - VIA_X[0], AGGRESSOR_Y - RUN_Y, JOG_X[1] - JOG_X[0],
                      AGGRESSOR_Y - RUN_Y, VIA_X[1] - JOG_X[1]]
aggressor_length = sum(aggressor_segments)

# Facing edges of the two nets: the run, where the aggressor runs beside the
# victim, and the stubs and via pads of the aggressor above the victim's
# stubs and pads.
run = (JOG_X[1] + W / 2) - (JOG_X[0] - W / 2)                     # 100.14
stub_space = (AGGRESSOR_Y - VICTIM_Y) - W                         # 2.9
stub_run = ((JOG_X[0] - W / 2) - (VIA_X[0] + PAD_X / 2)) \
    + ((VIA_X[1] - PAD_X / 2) - (JOG_X[1] + W / 2))               # 1.69
pad_space = (AGGRESSOR_Y - VICTIM_Y) - PAD_Y                      # 2.81
pad_run = 2 * PAD_X
li_space = (AGGRESSOR_Y - VICTIM_Y) - LI
li_run = 2 * LI

coupling = (sidewall(M1_SIDEWALL, M1_OFFSET, run, SPACE)
            + sidewall(M1_SIDEWALL, M1_OFFSET, stub_run, stub_space)
            + sidewall(M1_SIDEWALL, M1_OFFSET, pad_run, pad_space)
            + sidewall(LI_SIDEWALL, LI_OFFSET, li_run, li_space))

# Blocked fringe of the facing edges, the same for either net
blocked = (M1_FRINGE * ((1 - kept(M1_AREA, SPACE)) * run
                        + (1 - kept(M1_AREA, stub_space)) * stub_run
                        + (1 - kept(M1_AREA, pad_space)) * pad_run)
           + LI_FRINGE * (1 - kept(LI_AREA, li_space)) * li_run)


# Capacitance to ground of a wire of centre-line length L with square ends
# and two vias at its ends. Each met1 pad adds its area outside the wire and
# 0.33 um of outline. Over the li1 pads the met1 area capacitance is
# removed, because li1 of the same net lies between it and the substrate.
def grounded(length, own_blocked):
    pad_area = PAD_X * PAD_Y - (PAD_X / 2 + W / 2) * W
    pad_outline = PAD_Y + 2 * PAD_X + (PAD_Y - W) - W - 2 * (PAD_X / 2 + W / 2)
    m1_area = W * (length + W) + 2 * pad_area
    m1_outline = 2 * length + 4 * W + 2 * pad_outline
    li_area = 2 * LI * LI
    li_outline = 2 * 4 * LI
    return (M1_AREA * (m1_area - li_area) + M1_FRINGE * m1_outline
            + LI_AREA * li_area + LI_FRINGE * li_outline - blocked - own_blocked)


# The aggressor's pad steps (0.045 um) face its own jogs, which block their
# fringe as well as the jogs' fringe over the same height
step = (PAD_Y - W) / 2
jog_to_pad = ((JOG_X[0] - W / 2) - (VIA_X[0] + PAD_X / 2),
              (VIA_X[1] - PAD_X / 2) - (JOG_X[1] + W / 2))
aggressor_own = sum(2 * M1_FRINGE * (1 - kept(M1_AREA, d)) * step for d in jog_to_pad)


# Resistance from the li1 side of one via to that of the other: the met1
# path with the pads from via centre to pad edge (0.145 by 0.23 um), a
# corner counted as 0.56 square, and one mcon cut at each via
def resistance(length, corners):
    squares = (length - PAD_X - corners * W) / W + corners * 0.56 + 2 * (PAD_X / 2) / PAD_Y
    return M1_SHEET * squares + 2 * MCON


hand = {
    "victim grounded (aF)": grounded(victim_length, 0.0),
    "aggressor grounded (aF)": grounded(aggressor_length, aggressor_own),
    "coupling (aF)": coupling,
    "victim resistance (ohm)": resistance(victim_length, 0),
    "aggressor resistance (ohm)": resistance(aggressor_length, 4),
}


# ----------------------------------------------------------------------------
# Magic's figures
# ----------------------------------------------------------------------------
def words(line):
    return [a or b for a, b in re.findall(r'"([^"]*)"|(\S+)', line)]


magic = {}
ports = {}
with open(f"{folder}/pass1/two_wire.ext") as stream:
    for line in stream:
        fields = words(line)
        if not fields:
            continue
        if fields[0] == "node" and fields[1] in ("victim", "aggressor"):
            magic[f"{fields[1]} grounded (aF)"] = float(fields[3])
        elif fields[0] == "cap" and sorted(fields[1:3]) == ["aggressor", "victim"]:
            magic["coupling (aF)"] = float(fields[3])
        elif fields[0] == "port":
            ports[fields[1]] = [int(value) for value in fields[3:7]]

# Internal units a micron, from the DEF pin of the victim, which sits on
# its driver's via
box = ports.get("victim")
unit = (box[0] + box[2]) / 2 / VIA_X[0] if box else None

members = {}
with open(f"{folder}/members.txt") as stream:
    for line in stream:
        fields = line.split()
        for name in fields[1:]:
            members[name] = fields[0]

rnodes = {}
resistors = []
with open(f"{folder}/pass2/two_wire.res.ext") as stream:
    for line in stream:
        fields = words(line)
        if not fields or fields[0] not in ("rnode", "resist"):
            continue
        base = [re.sub(r"\.n[0-9]+$", "", name) for name in fields[1:3]]
        if fields[0] == "rnode":
            rnodes.setdefault(fields[1], []).append((int(fields[4]), int(fields[5])))
        else:
            resistors.append((fields[1], fields[2], float(fields[3]), members.get(base[0])))


# Resistance between two rnodes of a network. Rnodes of one name (the li1
# shapes of one cell pin) are one node.
def between(net, first, second):
    names = sorted({name for a, b, _, owner in resistors if owner == net for name in (a, b)})
    index = {name: i for i, name in enumerate(names)}
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    for a, b, ohms, owner in resistors:
        if owner != net or a == b:
            continue
        i, j = index[a], index[b]
        matrix[i][i] += 1 / ohms
        matrix[j][j] += 1 / ohms
        matrix[i][j] -= 1 / ohms
        matrix[j][i] -= 1 / ohms
    # Ground the second rnode, drive 1 A into the first
    keep = [i for i in range(size) if i != index[second]]
    rows = [[matrix[i][j] for j in keep] + [1.0 if i == index[first] else 0.0] for i in keep]
    n = len(rows)
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-12:
            return math.inf
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(n):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                rows[r] = [x - factor * y for x, y in zip(rows[r], rows[col])]
    return rows[keep.index(index[first])][n] / rows[keep.index(index[first])][keep.index(index[first])]


# Each via holds two rnodes, above and below its mcon cut. The largest of the
# four resistances between the two vias is the one through both cuts.
for net, y in (("victim", VICTIM_Y), ("aggressor", AGGRESSOR_Y)):
    if unit is None:
        break
    ends = []
    for x in VIA_X:
        at = (round(x * unit), round(y * unit))
        ends.append([name for name, places in rnodes.items()
                     if at in places and members.get(re.sub(r"\.n[0-9]+$", "", name)) == net])
    if all(len(names) == 2 for names in ends):
        magic[f"{net} resistance (ohm)"] = max(between(net, a, b) for a in ends[0] for b in ends[1])

failures = 0
print(f"{'figure':28s} {'hand':>10s} {'Magic':>10s} {'Magic/hand':>11s}")
for figure, value in hand.items():
    if figure not in magic:
        print(f"FAIL {figure}: not found in Magic's files")
        failures += 1
        continue
    ratio = magic[figure] / value
    verdict = "ok  " if abs(ratio - 1) <= LIMIT else "FAIL"
    print(f"{verdict} {figure:23s} {value:10.2f} {magic[figure]:10.2f} {ratio:11.4f}")
    failures += verdict == "FAIL"
sys.exit(1 if failures else 0)
EOF

if [[ -s $out/pass1/two_wire.ext && -s $out/pass2/two_wire.res.ext ]]; then
  python3 "$work/hand.py" "$out" | tee "$work/hand.out"
  ((PIPESTATUS[0] == 0)) || fail "Magic's figures differ from the hand calculation"
else
  fail "no pass files in $out to compare with the hand calculation"
fi

# ----------------------------------------------------------------------------
# Planted faults in copies of the pass files
# ----------------------------------------------------------------------------
# plant CASE FILE PATTERN VALUE PROGRAM: FILE of a copy of the pass files,
# edited by the awk PROGRAM with VALUE in the variable value, must fail the
# comparison on the figure PATTERN, or pass it when PATTERN is "pass"
plant() {
  local case=$1 file=$2 pattern=$3 value=$4 program=$5 copy=$work/planted/$1
  rm -rf "$copy"
  mkdir -p "$copy"
  cp -r "$out/pass1" "$out/pass2" "$out/members.txt" "$copy/"
  awk -v value="$value" "$program" "$out/$file" > "$copy/$file"
  if output=$(python3 "$work/hand.py" "$copy" 2>&1); then
    if [[ $pattern == pass ]]; then
      echo "ok   planted $case passes"
    else
      fail "planted $case passed the comparison"
    fi
  elif [[ $pattern != pass ]] && grep -qE -- "^FAIL $pattern" <<< "$output"; then
    echo "ok   planted $case fails on $pattern"
  else
    fail "planted $case: comparison output does not match '$pattern'"
    echo "$output"
  fi
}

if [[ -s $work/hand.out ]]; then
  ext=pass1/two_wire.ext
  hand=$(awk '$2 == "victim" && $3 == "grounded" { print $5 }' "$work/hand.out")
  coupling=$(awk '$2 == "coupling" { print $5 }' "$work/hand.out")
  # Line order and the order of the two names move from run to run
  is_pair='$1 == "cap" && ($2 $3 == "\"aggressor\"\"victim\"" || $2 $3 == "\"victim\"\"aggressor\"")'
  is_net='$1 == "node" && ($2 == "\"victim\"" || $2 == "\"aggressor\"")'
  is_victim='$1 == "node" && $2 == "\"victim\""'
  plant doubled_coupling $ext 'coupling' 2 "$is_pair { \$4 *= value } { print }"
  plant grounded_coupling $ext '(victim|aggressor) grounded' "$coupling" \
    "$is_net { \$4 += value } $is_pair { \$4 = 0.001 } { print }"
  plant victim_over $ext 'victim grounded' "$(awk -v c="$hand" 'BEGIN { print 1.051 * c }')" \
    "$is_victim { \$4 = value } { print }"
  plant victim_under $ext 'victim grounded' "$(awk -v c="$hand" 'BEGIN { print 0.949 * c }')" \
    "$is_victim { \$4 = value } { print }"
  plant victim_within $ext pass "$(awk -v c="$hand" 'BEGIN { print 1.049 * c }')" \
    "$is_victim { \$4 = value } { print }"
  plant doubled_resistance pass2/two_wire.res.ext '(victim|aggressor) resistance' 2 \
    '$1 == "resist" { $4 *= value } { print }'
fi

# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------
# A routed net that reaches no cell pin gets no resistor network
printf 'victim\nfloating\n' > "$work/floating.nets"
expect_failure 'no resistor network from extresist for: floating' \
  bash extract/nets.sh $cases/floating.def "$work/floating.nets" "$work/floating"
[[ -e $work/floating ]] && fail "an output folder was written for floating.def"

printf 'victim\nnonet\n' > "$work/nonet.nets"
expect_failure 'not a net of two_wire: nonet' \
  bash extract/nets.sh $cases/two_wire.def "$work/nonet.nets" "$work/nonet"

expect_failure 'no_such.def: no such DEF' \
  bash extract/nets.sh $cases/no_such.def "$work/two_wire.nets" "$work/no_such"

# Cut short in the nets, and a coordinate that is not a number
head -n 27 $cases/two_wire.def > "$work/cut.def"
expect_failure 'cut.def: no END DESIGN' \
  bash extract/nets.sh "$work/cut.def" "$work/two_wire.nets" "$work/cut"
sed 's/( 730 1200 ) ( 102850 \* )/( 730 y1200 ) ( 102850 * )/' $cases/two_wire.def \
  > "$work/garbled.def"
if cmp -s "$work/garbled.def" $cases/two_wire.def; then
  fail "garbled.def is not garbled"
fi
expect_failure 'garbled.def: pass 1: Magic reported an error' \
  bash extract/nets.sh "$work/garbled.def" "$work/two_wire.nets" "$work/garbled"

# Nets that lost their semicolons read with a DEF warning only
sed '/^NETS/,/^END NETS/ s/ ;$//' $cases/two_wire.def > "$work/semicolons.def"
expect_failure 'semicolons.def: pass 1: Magic reported an error' \
  bash extract/nets.sh "$work/semicolons.def" "$work/two_wire.nets" "$work/semicolons"

# Without a DEF pin the block has no port, and extresist writes nothing
awk '/^PINS/ { skip = 1 } !skip { print } /^END PINS/ { skip = 0 }' $cases/two_wire.def \
  | sed 's/( PIN [a-z]* ) //' > "$work/no_pins.def"
expect_failure 'two_wire has no top-level pin' \
  bash extract/nets.sh "$work/no_pins.def" "$work/two_wire.nets" "$work/no_pins"

expect_failure 'no sky130A kit' \
  env PDK_ROOT="$PWD/$work/nokit" bash extract/nets.sh $cases/two_wire.def \
  "$work/two_wire.nets" "$work/nokit_out"

: > "$work/empty.nets"
expect_failure 'names no net' \
  bash extract/nets.sh $cases/two_wire.def "$work/empty.nets" "$work/empty"

expect_failure 'usage' bash extract/nets.sh $cases/two_wire.def

# ----------------------------------------------------------------------------
# Routed block: each extraction cut short
# ----------------------------------------------------------------------------
# The chosen nets of make extract-nets. Each file is cut in half at a line
# boundary, and the nets flow must stop on it with the file named.
sneakpulse=${SNEAKPULSE:-build/cmake/sneakpulse}
rcnets=$work/rcnets
mkdir -p "$rcnets"
{ awk '!/^#/ && NF == 4 { print $1; print $3 }' nets/pairs.txt
  awk '!/^#/ && NF == 1' nets/branched.txt; } > "$rcnets/chosen.txt"
mapfile -t chosen < "$rcnets/chosen.txt"

block_flow() {
  "$sneakpulse" flow/nets.tcl -dir "$1" -block block -def nets/block.def -nets "${chosen[*]}" \
    -ground first_pass -spef "$1.spef" -report "$1.txt"
}

if bash extract/nets.sh nets/block.def "$rcnets/chosen.txt" "$rcnets/block" > "$work/block.log" 2>&1; then
  if block_flow "$rcnets/block" > "$work/block_flow.log" 2>&1; then
    echo "ok   the block's whole files pass"
  else
    tail -n 5 "$work/block_flow.log"
    fail "nets flow on the block's whole files"
  fi

  for file in pass1/block.ext pass1/sky130_fd_sc_hd__dfxtp_4.ext flat/block.ext pass2/block.ext \
              pass2/block.res.ext; do
    copy=$work/cut/${file//\//_}
    rm -rf "$copy"
    mkdir -p "$work/cut"
    cp -r "$rcnets/block" "$copy"
    lines=$(wc -l < "$rcnets/block/$file")
    head -n $((lines / 2)) "$rcnets/block/$file" > "$copy/$file"
    # A cell file is read as part of the block's pass 1
    named=$file
    [[ $file == pass1/sky130_* ]] && named=pass1/block.ext
    expect_failure "$copy/$named.*cut short" block_flow "$copy"
    [[ -e $copy.spef ]] && fail "a SPEF was written from $file cut short"
  done
else
  tail -n 20 "$work/block.log"
  fail "extract/nets.sh on nets/block.def"
fi

# ----------------------------------------------------------------------------
# make rcnets: earlier files kept until every check passes
# ----------------------------------------------------------------------------
# Each stage of tools/block_nets.sh made to fail in a folder of its own that
# holds a SPEF and a report of an earlier run
reference=tests/cases/nets/block.spef

stage() {
  local name=$1 folder=$work/stage/$1
  rm -rf "$folder"
  mkdir -p "$folder"
  cp -r "$rcnets/block" "$rcnets/chosen.txt" "$folder/"
  echo "earlier SPEF" > "$folder/block.spef"
  echo "earlier report" > "$folder/report.txt"
  echo "$folder"
}

kept() {
  local folder=$1
  if [[ $(cat "$folder/block.spef") == "earlier SPEF" && $(cat "$folder/report.txt") == "earlier report" ]]; then
    echo "ok   $(basename "$folder"): the earlier SPEF and report are kept"
  else
    fail "$(basename "$folder"): the earlier SPEF or report was replaced"
  fi
}

if [[ -s $rcnets/block/pass1/block.ext ]]; then
  folder=$(stage cut)
  lines=$(wc -l < "$folder/block/pass1/block.ext")
  head -n $((lines / 2)) "$rcnets/block/pass1/block.ext" > "$folder/block/pass1/block.ext"
  expect_failure "pass1/block.ext.*cut short" env SNEAKPULSE="$sneakpulse" RCNETS_FOLDER="$folder" \
    bash tools/block_nets.sh
  kept "$folder"

  # The reference with one capacitor fewer
  folder=$(stage reference)
  awk '/^\*CAP/ { cap = 1 } cap && /^1 / && !done { done = 1; next } { print }' $reference \
    > "$folder/reference.spef"
  cmp -s "$folder/reference.spef" $reference && fail "the reference of the stage test is not changed"
  expect_failure "differs from this run's .*make the reference again with make rcnets-reference" \
    env SNEAKPULSE="$sneakpulse" RCNETS_FOLDER="$folder" RCNETS_REFERENCE="$folder/reference.spef" \
    bash tools/block_nets.sh
  grep -qi 'copy' <<< "$output" && fail "the message on a differing reference speaks of copying"
  kept "$folder"

  # OpenSTA that fails
  folder=$(stage opensta)
  mkdir -p "$folder/bin"
  printf '#!/bin/sh\necho "planted OpenSTA failure"\nexit 1\n' > "$folder/bin/sta"
  chmod +x "$folder/bin/sta"
  expect_failure "OpenSTA on .*block.new.spef" env PATH="$PWD/$folder/bin:$PATH" SNEAKPULSE="$sneakpulse" \
    RCNETS_FOLDER="$folder" bash tools/block_nets.sh
  kept "$folder"

  # Every check passed: both files in place and no new file left
  folder=$(stage whole)
  if env SNEAKPULSE="$sneakpulse" RCNETS_FOLDER="$folder" bash tools/block_nets.sh > "$work/whole.log" 2>&1 \
     && diff <(grep -v '^//' $reference) <(grep -v '^//' "$folder/block.spef") > /dev/null \
     && tail -n 1 "$folder/report.txt" | grep -q '^PASS every net$' \
     && [[ ! -e $folder/block.new.spef && ! -e $folder/report.new.txt ]]; then
    echo "ok   whole: the SPEF and report are moved into place"
  else
    tail -n 5 "$work/whole.log"
    fail "whole: make rcnets's files are not in place"
  fi
fi

if ((failures)); then
  echo "$failures net extraction checks failed"
  exit 1
fi
echo "every net extraction check passed"
