#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# pending_accuracy.sh  accuracy rows standing on the pending list
# ----------------------------------------------------------------------------
# A row fails (exit 1) when a colon-separated field of its key is arcs,
# reference or gate, or when the key's words, split at : / _ and -, hold median,
# unseen or accuracy, or both words of solver and ngspice, timed and path,
# immunity and boundary, or reduction and bound (plurals and case ignored).
# A key with no colon cannot be read as a row and stops the check (exit 2).
set -uo pipefail

if (($# != 1)); then
  echo "usage: bash tools/pending_accuracy.sh PENDING" >&2
  exit 2
fi
pending=$1
[[ -f $pending && -r $pending ]] || { echo "pending_accuracy: no file $pending" >&2; exit 2; }

awk -v file="$pending" '
  function has(word) { return (word in words) }

  /^[[:space:]]*(#|$)/ { next }

  {
    key = $1
    if (index(key, ":") == 0) {
      garbled = garbled sprintf("%s:%d: no NAME:CHECK key: %s\n", file, FNR, $0)
      next
    }

    # Fields and words of the key
    lowered = tolower(key)
    split(lowered, fields, ":")
    delete words
    count = split(lowered, parts, /[:\/_-]/)
    for (i = 1; i <= count; i++) {
      word = parts[i]
      if (word == "paths") word = "path"
      else if (word == "bounds") word = "bound"
      else if (word == "boundaries") word = "boundary"
      else if (word == "medians") word = "median"
      words[word] = 1
    }

    gate = 0
    for (i in fields)
      if (fields[i] == "arcs" || fields[i] == "reference" || fields[i] == "gate") gate = 1
    if (has("median") || has("unseen") || has("accuracy")) gate = 1
    if (has("solver") && has("ngspice")) gate = 1
    if (has("timed") && has("path")) gate = 1
    if (has("immunity") && has("boundary")) gate = 1
    if (has("reduction") && has("bound")) gate = 1
    if (gate) rows = rows sprintf("%s:%d: %s\n", file, FNR, $0)
  }

  END {
    if (garbled != "") {
      printf "pending_accuracy: lines that are not rows:\n%s", garbled > "/dev/stderr"
      exit 2
    }
    if (rows != "") {
      printf "pending_accuracy: an accuracy check stands on the list:\n%s", rows > "/dev/stderr"
      exit 1
    }
  }
' "$pending"
