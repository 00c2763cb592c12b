#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# plain_verdict.sh  end of the plain library's signoff run
# ----------------------------------------------------------------------------
set -uo pipefail

if (($# != 2)); then
  echo "usage: bash tools/plain_verdict.sh SIGNOFF_LOG LIB_DIR" >&2
  exit 2
fi
log=$1
lib_dir=$2
[[ -f $log && -r $log ]] || { echo "plain: no signoff log $log" >&2; exit 1; }

verdict=$(grep -v '^[[:space:]]*$' "$log" | tail -n 1)
if [[ $verdict != SIGNOFF\ * ]]; then
  echo "plain: $log ends without a verdict: '$verdict'" >&2
  exit 1
fi

# Cells still in the library
shopt -s nullglob
libs=("$lib_dir"/*.lib)
if ((${#libs[@]})); then
  case $verdict in
    "SIGNOFF PASS"* | "SIGNOFF OPEN"*)
      echo "plain: $verdict"
      exit 0 ;;
  esac
  echo "plain: signoff ended in '$verdict'" >&2
  exit 1
fi

# Every cell left out. signoff must stop for want of a library and for no
# other reason. A [[corner]] without lib gives the first message, a lib
# pattern that matches no file the second.
missing_lib='no \[\[corner\]\] has a lib|lib of corner [[:alnum:]_]+: there is no file [^ ]+\.lib$'
failed=$(grep -E '^[[:space:]]+(error|fail)[[:space:]]' "$log")
if [[ $verdict != "SIGNOFF FAIL"* || -z $failed ]]; then
  echo "plain: every cell is left out, but signoff ended in '$verdict'" >&2
  exit 1
fi
if others=$(grep -Ev "$missing_lib" <<< "$failed"); then
  echo "plain: every cell is left out, and signoff failed on more than the missing library:" >&2
  echo "$others" >&2
  exit 1
fi
echo "plain: every cell is left out, so signoff has no library to judge ($verdict)."
echo "plain: this is the expected end of make plain with every cell left out."
exit 0
