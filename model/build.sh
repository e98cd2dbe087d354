#!/bin/sh
# Compile the lna_feedback behavioural model with OpenVAF
#   sh model/build.sh [SOURCE [OSDI]]
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(cd "$(dirname "$0")/.." && pwd)
source=${1:-$root/model/lna_feedback.va}
osdi=${2:-$root/build/model/lna_feedback.osdi}

command -v openvaf >/dev/null || { echo "build.sh: openvaf is not on PATH" >&2; exit 1; }
[ -f "$source" ] || { echo "build.sh: $source: no such file" >&2; exit 1; }

# A failed compile must not leave the last good library behind.
mkdir -p "$(dirname "$osdi")"
rm -f "$osdi"
openvaf "$source" -o "$osdi" || { echo "build.sh: openvaf failed on $source" >&2; exit 1; }
[ -s "$osdi" ] || { echo "build.sh: openvaf wrote no $osdi" >&2; exit 1; }
echo "build.sh: wrote $osdi"
