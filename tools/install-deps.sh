#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# install-deps.sh  installs the Debian packages the build uses
# ----------------------------------------------------------------------------
set -euo pipefail

packages=(cmake g++ make tcl-dev libeigen3-dev googletest libgtest-dev zlib1g-dev rsync)

missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q 'install ok installed' \
    || missing+=("$package")
done

if ((${#missing[@]})); then
  echo "installing: ${missing[*]}"
  sudo_cmd=""
  [ "$(id -u)" -eq 0 ] || sudo_cmd="sudo"
  $sudo_cmd apt-get update -q
  DEBIAN_FRONTEND=noninteractive $sudo_cmd apt-get install -y -q "${missing[@]}"
fi

# Tools that are not Debian packages here must already be on the machine
for tool in ngspice magic sta yosys signoff; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f /usr/local/include/ngspice/sharedspice.h ] || [ -f /usr/include/ngspice/sharedspice.h ] \
  || { echo "missing libngspice header ngspice/sharedspice.h" >&2; exit 1; }
