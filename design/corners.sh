#!/bin/sh
# Run a bench at every corner and temperature, three at a time.
#   sh design/corners.sh BENCH [NETLIST]
set -u
export NETLIST=${2:-design/lna_feedback.spice}
for corner in typical slow fast slow_devices_fast_passives fast_devices_slow_passives; do
    for temp in -40 27 125; do
        echo "$1 $corner $temp"
    done
done | xargs -P 3 -L 1 sh design/sim.sh 2>&1 | sort
