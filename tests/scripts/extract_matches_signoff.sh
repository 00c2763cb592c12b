#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# extract_matches_signoff.sh  own extraction against signoff's, per cell
# ----------------------------------------------------------------------------
set -uo pipefail

cells=(dfxtp_4 dfxtp_1)
work=build/test/extract
failures=0

command -v signoff > /dev/null || { echo "FAIL signoff is not on PATH"; exit 1; }

for cell in "${cells[@]}"; do
  kit_cell=sky130_fd_sc_hd__$cell
  ours=$work/ours/$cell.spice
  theirs=$work/signoff/$cell
  rm -rf "$theirs" "$ours"
  mkdir -p "$theirs"

  # Both extractions
  if ! bash extract/cell.sh "$cell" "$ours"; then
    echo "FAIL $cell: own extraction"
    failures=$((failures + 1))
    continue
  fi
  start=$(date +%s.%N)
  if ! signoff extract signoff/sneakpulse.toml "$kit_cell" --to "$theirs"; then
    echo "FAIL $cell: signoff extract"
    failures=$((failures + 1))
    continue
  fi
  finish=$(date +%s.%N)
  awk -v a="$start" -v b="$finish" -v cell="$kit_cell" \
    'BEGIN { printf "signoff extract %s: %.2f s\n", cell, b - a }'

  # Comparison
  if ! python3 extract/compare_netlists.py "$ours" "$theirs/$kit_cell.spice"; then
    echo "FAIL $cell: netlists differ"
    failures=$((failures + 1))
  fi
done

if ((failures)); then
  echo "$failures of ${#cells[@]} cells failed"
  exit 1
fi
echo "every cell matches signoff's extraction"
