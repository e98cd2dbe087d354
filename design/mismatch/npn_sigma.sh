#!/bin/sh
# Collector-current spread of single npn13G2 devices under the kit's mismatch models
#   sh design/mismatch/npn_sigma.sh [SEEDS]
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

seeds=${1:-60}
case $seeds in
    ''|*[!0-9]*) echo "npn_sigma.sh: SEEDS must be a count, not '$seeds'" >&2; exit 2 ;;
esac
if [ "$seeds" -lt 2 ]; then
    echo "npn_sigma.sh: a spread needs at least 2 seeds, not $seeds" >&2
    exit 2
fi
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
[ -f "$models/cornerHBT.lib" ] || { echo "npn_sigma.sh: no $models/cornerHBT.lib" >&2; exit 2; }

run=build/mismatch/npn_sigma
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"
cd "$run"

# VBE 0.78 V gives Q1's density, about 70 uA per emitter at 27 C
seed=1
while [ "$seed" -le "$seeds" ]; do
    cat > deck.spice <<DECK
npn13G2 spread, seed $seed
.option seed=$seed
.lib $models/cornerHBT.lib hbt_typ_mismatch
VB b 0 0.78
VC c 0 1.0
X1 c b 0 0 npn13G2 Nx=1
X4 c b 0 0 npn13G2 Nx=4
X10 c b 0 0 npn13G2 Nx=10
.control
op
print @q.x1.qnpn13g2[ic] @q.x4.qnpn13g2[ic] @q.x10.qnpn13g2[ic]
.endc
.end
DECK
    ngspice -b deck.spice > run.log 2>&1 || { echo "npn_sigma.sh: ngspice failed at seed $seed, see $run/run.log" >&2; exit 1; }
    values=$(awk '/\[ic\] = / {printf "%s ", $3}' run.log)
    set -- $values
    [ $# -eq 3 ] || { echo "npn_sigma.sh: seed $seed printed $# currents, not 3, see $run/run.log" >&2; exit 1; }
    echo "$values" >> currents.txt
    seed=$((seed + 1))
done

awk '
    { for (i = 1; i <= 3; i++) { sum[i] += $i; square[i] += $i * $i } }
    END {
        split("1 4 10", nx, " ")
        for (i = 1; i <= 3; i++) {
            mean = sum[i] / NR
            sigma = sqrt((square[i] - NR * mean * mean) / (NR - 1))
            printf "Nx=%-2s mean %.4g A, sigma/mean %.4f over %d seeds\n", nx[i], mean, sigma / mean, NR
        }
    }' currents.txt
