#!/bin/sh
# Slowest start-up case run long, and the table of what still moves after its event
#   sh design/settling/settle.sh NETLIST CORNER TEMP [RUN]
#   METHOD=trap, RELTOL=1e-4 or WINDOW=100u in the environment change the run
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

if [ $# -lt 3 ] || [ $# -gt 4 ]; then
    echo "usage: sh design/settling/settle.sh NETLIST CORNER TEMP [RUN]" >&2
    exit 2
fi
if [ ! -f "$1" ]; then
    echo "settle.sh: no netlist $1, run make netlist" >&2
    exit 1
fi
netlist=$(readlink -f "$1") corner=$2 temp=$3
here=$(cd "$(dirname "$0")" && pwd)
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
method=${METHOD:-gear}
reltol=${RELTOL:-1e-3}
window=${WINDOW:-100u}
run=$(readlink -f -m "${4:-build/settling/$corner-$temp-$method-$reltol}")

. "$(dirname "$0")/../corner.sh"
corner_models settle.sh "$corner"
case $method in
    gear|trap) ;;
    *) echo "settle.sh: METHOD is gear or trap, not '$method'" >&2; exit 2 ;;
esac

rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

# device currents by instance name
awk '
    /^\.subckt lna_feedback/ { inside = 1; next }
    /^\.ends/ { inside = 0 }
    inside && /^[Xx]/ {
        name = tolower($1)
        for (i = 2; i <= NF; i++) {
            model = tolower($i)
            if (model ~ /^sg13_(hv|lv)_(n|p)mos$/) { print "@n.xdut." name ".n" model "[ids]"; break }
            if (model == "npn13g2") { print "@q.xdut." name ".qnpn13g2[ic]"; print "@q.xdut." name ".qnpn13g2[ib]"; break }
            if (model == "cap_cmim") { print "@c.xdut." name ".c1[i]"; break }
        }
    }' "$netlist" > "$run/devices.txt"

# The extracted netlist has thousands of wire nodes, so there only the core
# nodes are kept. The schematic netlist keeps every node, which also holds
# the currents of the rppd and rhigh resistors (r3_cmc flow nodes).
if grep -q '^Rw' "$netlist"; then
    nodes=""
    for node in b1 b3 b3x c1 e2 gf vbias na nb eb vcore hg en cs bs ks ksb vc2 es fb hs enb pdb; do
        nodes="$nodes xdut.$node"
    done
    kept="i(vcc)$nodes"
else
    kept="all"
fi

stop=$(awk -v w="$window" 'BEGIN { sub(/u$/, "", w); printf "%.3fu", 11.003 + w }')
{
    echo "settling, pdramp10u at $corner $temp C, $method, reltol $reltol"
    echo ".param vdd=1.5"
    echo ".temp $temp"
    echo ".lib $models/cornerMOSlv.lib $mos"
    echo ".lib $models/cornerMOShv.lib $mos"
    echo ".lib $models/cornerHBT.lib $hbt"
    echo ".lib $models/cornerRES.lib $res"
    echo ".lib $models/cornerCAP.lib $cap"
    echo ".include $netlist"
    echo "xdut RFIN RFOUT PD VCC GND lna_feedback"
    sed "s/@METHOD@/$method/; s/@RELTOL@/$reltol/; s/@STOP@/$stop/" "$here/pdramp10u.cir"
    echo ".save $kept"
    sed 's/^/.save /' "$run/devices.txt"
    echo ".end"
} > "$run/deck.spice"

cd "$run"
ngspice -b deck.spice > run.log 2>&1 || { echo "settle.sh: ngspice failed, see $run/run.log" >&2; exit 1; }
for raw in op.raw ac.raw tran.raw; do
    [ -s "$raw" ] || { echo "settle.sh: no $raw, see $run/run.log" >&2; exit 1; }
done
tclsh "$here/table.tcl" . 11.003e-6 "$stop" | tee table.txt
