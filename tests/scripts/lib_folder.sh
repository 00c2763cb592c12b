#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# lib_folder.sh  make lib stops at once on a liberty folder it cannot write
# ----------------------------------------------------------------------------
set -uo pipefail

# The make that runs this test passes its flags on, and a make below it would
# print the folders it enters
unset MAKEFLAGS MFLAGS MAKELEVEL
work=build/test/lib_folder
rm -rf "$work"
mkdir -p "$work"
failures=0

pass() { echo "ok   $*"; }
fail() {
  echo "FAIL $*"
  failures=$((failures + 1))
}

# project NAME: a folder with the Makefile and the folder check only, so that
# any step past the check fails at once for want of tools/install-deps.sh
project() {
  local folder=$work/$1
  mkdir -p "$folder/tools"
  cp Makefile "$folder/"
  cp tools/writable_folder.sh "$folder/tools/"
  echo "$folder"
}

# stops NAME FOLDER_TEXT ARGS...: make lib fails on the check alone
stops() {
  local name=$1 text=$2 folder=$3 first
  shift 3
  (cd "$folder" && make --no-print-directory lib JOBS=1 "$@" > make.out 2> make.err)
  status=$?
  first=$(head -n 1 "$folder/make.err")
  if ((status == 0)); then
    fail "$name: make lib passed"
  elif [[ ! $first =~ ^Makefile:[0-9]+:\ \*\*\*\ lib:\ $text\.\ \ Stop\.$ ]]; then
    fail "$name: first error line '$first'"
  elif [[ -s $folder/make.out || -e $folder/build ]]; then
    fail "$name: make ran a step before it stopped"
  else
    pass "$name: $first"
  fi
}

# goes_on NAME FOLDER ARGS...: the check passes, and make goes on to its first step
goes_on() {
  local name=$1 folder=$2
  shift 2
  (cd "$folder" && make --no-print-directory lib JOBS=1 "$@" > make.out 2> make.err)
  if grep -q '\*\*\* lib:' "$folder/make.err"; then
    fail "$name: stopped by the check: $(head -n 1 "$folder/make.err")"
  elif [[ $(head -n 1 "$folder/make.out") != "bash tools/install-deps.sh" ]]; then
    fail "$name: first step '$(head -n 1 "$folder/make.out")', not the tool install"
  else
    pass "$name: past the check"
  fi
}

# ----------------------------------------------------------------------------
# make lib
# ----------------------------------------------------------------------------
# A file in place of the folder cannot be written by root either, unlike a
# folder whose permission bits forbid it.
folder=$(project file_liberty)
: > "$folder/liberty"
stops "liberty/ a file" "liberty/tt cannot be written: liberty is not a folder" "$folder"
stops "liberty/ a file, ss corner" "liberty/ss cannot be written: liberty is not a folder" "$folder" CORNER=ss
goes_on "liberty/ a file, cells not installed" "$folder" CELL_DIR=tests/cases/fresh_clone

folder=$(project file_corner)
mkdir -p "$folder/liberty"
: > "$folder/liberty/tt"
stops "liberty/tt a file" "liberty/tt cannot be written: liberty/tt is not a folder" "$folder"
stops "liberty/tt a file, CELL_DIR=cells/" "liberty/tt cannot be written: liberty/tt is not a folder" "$folder" \
  CELL_DIR=cells/

folder=$(project dangling)
mkdir -p "$folder/liberty"
ln -s nowhere "$folder/liberty/tt"
stops "liberty/tt a dangling link" "liberty/tt cannot be written: liberty/tt is not a folder" "$folder"

folder=$(project writable)
mkdir -p "$folder/liberty/tt"
goes_on "liberty/tt a folder" "$folder"
folder=$(project no_liberty)
goes_on "no liberty/ yet" "$folder"

# ----------------------------------------------------------------------------
# The check against a real write
# ----------------------------------------------------------------------------
# Each verdict must agree with whether a file can be made in the folder. A
# folder without write permission is refused only where the user is not
# root, because root writes it all the same.
verdict() {
  local target=$1 said wrote
  said=$(bash tools/writable_folder.sh "$target")
  if mkdir -p "$target" 2> /dev/null && : > "$target/probe" 2> /dev/null; then wrote=succeeds; else wrote=fails; fi
  rm -f "$target/probe" 2> /dev/null
  if [[ $said == ok && $wrote == succeeds ]] || [[ $said != ok && $wrote == fails ]]; then
    pass "check of $target: '$said', and a write $wrote"
  else
    fail "check of $target: '$said', but a write $wrote"
  fi
}
mkdir -p "$work/real/folder" "$work/real/locked"
: > "$work/real/file"
chmod 555 "$work/real/locked"
verdict "$work/real/folder"
verdict "$work/real/new/tt"
verdict "$work/real/file/tt"
verdict "$work/real/locked/tt"
chmod 755 "$work/real/locked"
[[ $(bash tools/writable_folder.sh) == usage:* ]] && pass "no folder given: usage" || fail "no folder given"

if ((failures)); then
  echo "$failures lib folder checks failed"
  exit 1
fi
echo "every lib folder check passed"
