#!/bin/sh
# Run one bench at one corner and temperature on a netlist, for design work.
#   sh design/sim.sh BENCH CORNER TEMP [NETLIST]
# CORNER is typical, slow, fast, slow_devices_fast_passives or fast_devices_slow_passives.
# The bench is xschem/benches/BENCH.cir, or with NETLISTED=1 the netlisted build/benches/BENCH.spice.
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

bench=$1 corner=$2 temp=$3
netlist=$(readlink -f "${4:-${NETLIST:-design/lna_feedback.spice}}")
root=$(pwd)
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models

. "$(dirname "$0")/corner.sh"
corner_models sim.sh "$corner"

run=$root/build/sim/$bench-$corner-$temp
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

{
    echo "$bench at $corner $temp C"
    echo ".param vdd=1.5"
    echo ".temp $temp"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerMOShv.lib $mos"
    echo ".lib $models/cornerHBT.lib $hbt"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".include $netlist"
    echo "xdut RFIN RFOUT PD VCC GND lna_feedback"
    if [ -n "${NETLISTED:-}" ]; then
        grep -v -i '^xdut ' "$root/build/benches/$bench.spice" | sed 1d
    else
        cat "$root/xschem/benches/$bench.cir"
    fi
} > "$run/deck.spice"

cd "$run"
ngspice -b deck.spice > run.log 2>&1 || { echo "sim.sh: ngspice failed, see $run/run.log" >&2; exit 1; }
grep -E '^[a-z_0-9]+ += ' run.log | sed "s/^/$corner $temp /"
