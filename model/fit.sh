#!/bin/sh
# Schematic figures behind the defaults of model/lna_feedback.va
#   sh model/fit.sh > build/model/fit.txt && /opt/eda/bin/python3 model/fit.py < build/model/fit.txt
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$root/build/netlist/lna_feedback.spice
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
for path in "$netlist" "$root/build/benches/sparam.spice" "$root/build/benches/noise.spice" \
        "$root/build/benches/supply.spice"; do
    [ -f "$path" ] || { echo "fit.sh: $path is missing, run make netlist" >&2; exit 1; }
done

# our own run folders, so no other sim.sh run shares them
fit=$root/build/model/fit
rm -rf "$fit"
mkdir -p "$fit"

# deck header at the typical corner, the DUT and a temperature
header() {
    echo "$1"
    echo ".param vdd=1.5"
    echo ".temp $2"
    echo ".lib $models/cornerMOSlv.lib mos_tt"
    echo ".lib $models/cornerMOShv.lib mos_tt"
    echo ".lib $models/cornerHBT.lib hbt_typ"
    echo ".lib $models/cornerRES.lib res_typ"
    echo ".lib $models/cornerCAP.lib cap_typ"
    echo ".include $netlist"
    echo "xdut RFIN RFOUT PD VCC GND lna_feedback"
}

run() {
    name=$1
    mkdir -p "$fit/$name"
    cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$fit/$name/.spiceinit"
    echo "set num_threads=1" >> "$fit/$name/.spiceinit"
    cat > "$fit/$name/deck.spice"
    (cd "$fit/$name" && ngspice -b deck.spice > run.log 2>&1) ||
        { echo "fit.sh: ngspice failed, see $fit/$name/run.log" >&2; exit 1; }
    if grep -i -E '^\s*error|timestep too small|cannot compute' "$fit/$name/run.log" >&2; then
        echo "fit.sh: ngspice reports an error in $fit/$name/run.log" >&2
        exit 1
    fi
}

# project benches, typical corner
for bench in sparam noise supply; do
    { header "$bench at typical 27 C" 27; grep -v -i '^xdut ' "$root/build/benches/$bench.spice" | sed 1d; } |
        run $bench-27
    grep -E '^[a-z_0-9]+ += ' "$fit/$bench-27/run.log" | sed 's/^/typical 27 /'
done
for temp in -40 125; do
    { header "supply at typical $temp C" $temp; grep -v -i '^xdut ' "$root/build/benches/supply.spice" | sed 1d; } |
        run supply$temp
    grep -E '^idd_ma += ' "$fit/supply$temp/run.log" | sed "s/^/typical $temp /"
done

# complex S-parameters at 1, 2.44 and 5 GHz, and at 2.44 GHz in power-down
{
    header "S-parameters at the fit points" 27
    cat <<'DECK'
.param pd_level=0
VCC VCC 0 {vdd}
VPD PD 0 {pd_level * vdd}
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
.control
foreach f 1e9 2.44e9 5e9
    sp lin 1 $f $f
    echo "at $f Hz"
    print db(s_1_1) cph(s_1_1) db(s_2_1) cph(s_2_1) db(s_1_2) cph(s_1_2) db(s_2_2) cph(s_2_2)
end
alterparam pd_level=1
reset
sp lin 1 2.44e9 2.44e9
echo "power-down at 2.44e9 Hz"
print db(s_1_1) db(s_2_1) db(s_1_2) db(s_2_2)
.endc
.end
DECK
} | run points
grep -E '^(at|power-down|db|cph)' "$fit/points/run.log"
