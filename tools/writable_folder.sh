#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# writable_folder.sh  whether a folder can take new files
# ----------------------------------------------------------------------------
set -uo pipefail

if (($# != 1)); then
  echo "usage: bash tools/writable_folder.sh FOLDER"
  exit 2
fi
folder=$1

# The nearest part of the path that exists must be a folder that takes new
# files. The test is access(2), which also refuses a read-only file system,
# while the permission bits alone do not bind root.
part=$folder
while [[ ! -e $part && ! -L $part ]]; do
  parent=$(dirname "$part")
  [[ $parent == "$part" ]] && break
  part=$parent
done
if [[ ! -d $part ]]; then
  echo "$folder cannot be written: $part is not a folder"
  exit 1
fi
if [[ ! -w $part || ! -x $part ]]; then
  echo "$folder cannot be written: $part takes no new files"
  exit 1
fi
echo ok
