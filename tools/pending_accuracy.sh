#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pending_accuracy.sh  accuracy rows standing on the pending list
# ----------------------------------------------------------------------------
# Prints every row that stands in for a missed accuracy figure (signoff's arcs
# and reference items, the project's own gate: rows) and exits 1 if there is
# one; exits 2 when the list cannot be read.
set -uo pipefail

if (($# != 1)); then
  echo "usage: bash tools/pending_accuracy.sh PENDING" >&2
  exit 2
fi
pending=$1
[[ -r $pending ]] || { echo "pending_accuracy: no file $pending" >&2; exit 2; }

rows=$(grep -v '^[[:space:]]*#' "$pending" | grep -E \
  '^[[:space:]]*[^[:space:]:]+:(arcs|reference)([:[:space:]]|$)|^[[:space:]]*gate:')
if [[ -n $rows ]]; then
  echo "an accuracy check stands on $pending:" >&2
  echo "$rows" >&2
  exit 1
fi
exit 0
