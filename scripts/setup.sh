#!/usr/bin/env bash
# Packages and tools that the build and the tests need

set -uo pipefail

# packages from apt
apt_packages=(make tcl tcllib)

missing=()
for package in "${apt_packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q 'install ok installed' \
        || missing+=("$package")
done
if ((${#missing[@]})); then
    echo "setup: apt-get install ${missing[*]}"
    apt-get update -qq || exit 1
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" || exit 1
fi

# tools not served by a registry
for tool in ngspice xschem magic klayout openvaf signoff; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not installed"
        exit 1
    fi
done

exit 0
