#!/bin/sh
# One dip deck at one corner, temperature and supply, on a netlist
#   sh design/settling/dips.sh DECK NETLIST CORNER TEMP [VDD]
# DECK is design/settling/partial_dips.cir or short_dips.cir; the run goes to build/dips/.
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

if [ $# -lt 4 ] || [ $# -gt 5 ]; then
    echo "usage: sh design/settling/dips.sh DECK NETLIST CORNER TEMP [VDD]" >&2
    exit 2
fi
for file in "$1" "$2"; do
    if [ ! -f "$file" ]; then
        echo "dips.sh: no file $file" >&2
        exit 1
    fi
done
deck=$(readlink -f "$1") netlist=$(readlink -f "$2") corner=$3 temp=$4 vdd=${5:-1.5}
tag=$(basename "$deck" .cir)
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
. "$(dirname "$0")/../corner.sh"
corner_models dips.sh "$corner"
run=$(readlink -f -m build/dips/$tag-$corner-$temp-$vdd)
rm -rf "$run"; mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
{
    echo "$tag at $corner $temp C, VCC $vdd V"
    echo ".param vdd=$vdd"
    echo ".temp $temp"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerMOShv.lib $mos"
    echo ".lib $models/cornerHBT.lib $hbt"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".lib $models/cornerDIO.lib dio_tt"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".include $netlist"
    echo "xdut RFIN RFOUT PD VCC GND lna_feedback"
    cat "$deck"
} > "$run/deck.spice"
cd "$run"
ngspice -b deck.spice > run.log 2>&1 || { echo "dips.sh: ngspice failed, see $run/run.log" >&2; exit 1; }
grep -E '^case' run.log | sed "s/^/$corner $temp $vdd /"
