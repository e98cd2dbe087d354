#!/bin/sh
# Loop gain of the bias loop, on the schematic or the R/C netlist
#   sh design/mismatch/loop_gain.sh [-m METHODS] CORNER TEMP [NETLIST]
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

usage="usage: sh design/mismatch/loop_gain.sh [-m output,rb,gate] CORNER TEMP [NETLIST]"
methods=output,gate
while getopts m: flag; do
    case $flag in
        m) methods=$OPTARG ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
done
shift $((OPTIND - 1))
[ $# -ge 2 ] && [ $# -le 3 ] || { echo "$usage" >&2; exit 2; }
corner=$1 temp=$2
netlist=${3:-build/netlist/lna_feedback.spice}

# arguments
if ! printf '%s\n' "$temp" | grep -Eq '^-?[0-9]+([.][0-9]+)?$'; then
    echo "loop_gain.sh: TEMP must be a number, not '$temp'" >&2
    exit 2
fi
. "$(dirname "$0")/../corner.sh"
corner_models loop_gain.sh "$corner"
[ -n "$methods" ] || { echo "loop_gain.sh: -m needs at least one method" >&2; exit 2; }
for method in $(echo "$methods" | tr , ' '); do
    case $method in
        output|rb|gate) ;;
        *) echo "loop_gain.sh: unknown method '$method', not one of output, rb and gate" >&2; exit 2 ;;
    esac
done
[ -r "$netlist" ] || { echo "loop_gain.sh: $netlist: netlist not found" >&2; exit 2; }
models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
[ -r "$models/cornerHBT.lib" ] || { echo "loop_gain.sh: no $models/cornerHBT.lib" >&2; exit 2; }
if ! command -v ngspice > /dev/null; then
    echo "loop_gain.sh: ngspice not found" >&2
    exit 2
fi

folder=$(basename "$(dirname "$netlist")")
run=build/mismatch/loop_gain/$folder/$corner-$temp
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

# Starting values for the named nets, from the linearity bench (R/C netlist
# of 2c24426 at typical, 27 and -40 C). At 125 C the kit's npn13G2 fails the
# first Newton solve from any start, so there the operating point goes
# straight to gmin stepping.
if awk -v t="$temp" 'BEGIN { exit !(t < 0) }'; then
    starts="b1=0.840 b3=0.841 b3x=0.839 bs=0.840 c1=1.183 cs=0.254 cs1=1.183 db=0.607 e2=0.329
        eb=0.056 en=1.336 enb=0.001 es=0.041 fb=0.328 gf=0.394 hg=0.027 hs=0.001 ks=1.139 ksb=0.000
        na=0.791 nb=0.598 nr=0.754 o2=0.328 pdb=1.498 pdi=0.001 st=0.412 vbias=1.413 vc2=1.378
        vcore=1.480 vr=1.185"
else
    starts="b1=0.780 b3=0.785 b3x=0.778 bs=0.780 c1=1.092 cs=0.156 cs1=1.093 db=0.624 e2=0.298
        eb=0.073 en=1.292 enb=0.001 es=0.052 fb=0.297 gf=0.372 hg=0.021 hs=0.002 ks=1.224 ksb=0.001
        na=0.717 nb=0.598 nr=0.733 o2=0.297 pdb=1.498 pdi=0.001 st=0.375 vbias=1.377 vc2=1.360
        vcore=1.474 vr=1.093"
fi
if awk -v t="$temp" 'BEGIN { exit !(t > 100) }'; then
    solver="option noopiter gminfactor=2"
else
    solver=""
fi

# The loop is opened on a copy of the netlist. In the R/C netlist a net's
# pieces are named NET__*, so a terminal belongs to the net before the "__".
#   output: the pair's output (every MOS terminal on b3x) is moved to a node
#           of its own, joined to b3x through the injection.
#   rb:     RB's end at Q1's base (a device from b3 to b1) is moved the same way.
#   gate:   MA's gate (a MOS from cs1 to b3x) is fed from cs1 through 1 MH and
#           driven through 1 F, so the loop keeps its operating point.
open_loop() {
    awk -v file="$netlist" -v method="$1" '
        function net(node,    name) {
            name = tolower(node)
            sub(/__.*/, "", name)
            return name
        }
        function fail(text) {
            printf "loop_gain.sh: %s\n", text > "/dev/stderr"
            failed = 1
            exit 1
        }
        BEGIN {
            if (method == "output") { target = "b3x"; marker = "MOS terminal on b3x (the pair'\''s output)" }
            if (method == "rb") { target = "b1"; marker = "device from b3 to b1 (RB)" }
            if (method == "gate") { target = "cs1"; marker = "MOS with its gate on cs1 and a terminal on b3x (MA)" }
        }
        /^\+/ { fail(sprintf("%s:%d: continuation lines are not read, join them first", file, NR)) }
        tolower($1) == ".subckt" && tolower($2) == "lna_feedback" { block = 1 }
        /^[Xx]/ {
            last = NF
            for (k = 2; k <= NF; k++) {
                if (index($k, "=")) { last = k - 1; break }
            }
            if (last < 3) {
                fail(sprintf("%s:%d: %s has no nodes before its model", file, NR, $1))
            }
            mos = tolower($last) ~ /[np]mos$/
            onb3 = 0; onb3x = 0
            for (k = 2; k < last; k++) {
                if (net($k) == "b3") onb3 = 1
                if (net($k) == "b3x") onb3x = 1
            }
            for (k = 2; k < last; k++) {
                if (method == "output" && mos && net($k) == "b3x") { $k = "loop_return"; moved++ }
                if (method == "rb" && onb3 && net($k) == "b1") { $k = "loop_return"; moved++ }
                if (method == "gate" && mos && onb3x && k == 3 && net($k) == "cs1") { $k = "gate_break"; moved++ }
            }
        }
        !/^\*/ {
            for (k = 2; k <= NF; k++) {
                if ($k == target) kept = 1
            }
        }
        /^\.ends/ && block == 1 {
            if (method == "gate") {
                print "Lbreak cs1 gate_break 1e6"
                print "Cbreak gate_break gate_drive 1"
                print "Vinject gate_drive 0 dc 0 ac 1"
            } else {
                print "Vinject loop_return " target " dc 0 ac 0"
                print "Iinject 0 " target " dc 0 ac 0"
            }
            block = 2
        }
        { print }
        END {
            if (failed) exit 1
            if (!block) fail(sprintf("%s: no .subckt lna_feedback", file))
            if (!moved) fail(sprintf("%s: no %s, where the %s method opens the loop", file, marker, method))
            if (!kept) fail(sprintf("%s: no node %s, the main node of that net", file, target))
        }
    ' "$netlist"
}

# A net that the netlist does not hold would stop ngspice, so only the named
# nets it has get a starting value.
named_nets=$(awk '{ for (k = 2; k <= NF; k++) if ($k !~ /=/) print tolower($k) }' "$netlist" | sort -u)
nodeset=".nodeset"
for start in $starts; do
    if printf '%s\n' "$named_nets" | grep -qx "${start%%=*}"; then
        nodeset="$nodeset v(xdut.${start%%=*})=${start#*=}"
    fi
done

deck() {
    cat <<DECK
bias loop gain, $1, at $corner $temp C
.param vdd=1.5
.temp $temp
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.include $1.spice
xdut RFIN RFOUT PD VCC GND lna_feedback
VCC VCC 0 {vdd}
VPD PD 0 0
Rsource RFIN 0 50
Rload RFOUT 0 50
.option rshunt=1e12
.option klu
$nodeset
.control
$solver
op
let idd_ma = -1000 * i(vcc)
print idd_ma
DECK
    case $1 in
        gate) cat <<'DECK'
ac dec 40 1e3 1e10
let loop = -v(xdut.cs1) / v(xdut.gate_break)
DECK
        ;;
        *) cat <<DECK
alter @v.xdut.vinject[acmag] = 1
ac dec 40 1e3 1e10
alter @v.xdut.vinject[acmag] = 0
alter @i.xdut.iinject[acmag] = 1
ac dec 40 1e3 1e10
* Middlebrook's double injection, 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti)
let voltage_ratio = -ac1.v(xdut.loop_return) / ac1.v(xdut.$2)
let current_ratio = -i(v.xdut.vinject) / (i(v.xdut.vinject) + 1)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let voltage_db = db(voltage_ratio)
let current_db = db(current_ratio)
meas ac voltage_ratio_db find voltage_db at=1e3
meas ac current_ratio_db find current_db at=1e3
DECK
        ;;
    esac
    cat <<'DECK'
let loop_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1e3
meas ac phase_1k_deg find phase at=1e3
meas ac crossing_hz when loop_db=0
meas ac phase_deg find phase when loop_db=0
meas ac above_100meg_db max loop_db from=1e8 to=1e10
.endc
.end
DECK
}

# every netlist before any simulation
for method in $(echo "$methods" | tr , ' '); do
    open_loop "$method" > "$run/$method.spice" 2> "$run/$method.err" || {
        cat "$run/$method.err" >&2
        exit 1
    }
done

for method in $(echo "$methods" | tr , ' '); do
    case $method in
        output) node=b3x label="injection at the pair's output" ;;
        rb) node=b1 label="injection at RB's end at b1" ;;
        gate) node=cs1 label="break at MA's gate" ;;
    esac
    deck "$method" "$node" > "$run/$method.deck"
    if ! (cd "$run" && ngspice -b "$method.deck" > "$method.log" 2>&1); then
        echo "loop_gain.sh: ngspice failed on $run/$method.deck, see $run/$method.log" >&2
        exit 1
    fi
    for name in idd_ma gain_db phase_1k_deg crossing_hz phase_deg above_100meg_db; do
        grep -q "^$name *= " "$run/$method.log" || {
            echo "loop_gain.sh: no $name in $run/$method.log" >&2
            exit 1
        }
    done
    awk -v point="$corner $temp" -v method="$method" -v label="$label" -v logfile="$run/$method.log" '
        /^idd_ma *= / { supply = $3 }
        /^gain_db *= / { gain = $3 }
        /^phase_1k_deg *= / { low = $3 }
        /^crossing_hz *= / { crossing = $3 }
        /^phase_deg *= / { phase = $3 }
        /^above_100meg_db *= / { high = $3 }
        END {
            if (low < -90 || low > 90) {
                printf "loop_gain.sh: the loop is positive at 1 kHz (phase %.1f deg), see %s\n", low, logfile > "/dev/stderr"
                exit 1
            }
            printf "%s %s: supply %.3f mA, loop gain %.2f dB at 1 kHz, unity at %.3f MHz, phase margin %.1f deg, at most %.1f dB above 100 MHz (%s)\n", \
                point, method, supply, gain, crossing / 1e6, 180 + phase, high, label
        }' "$run/$method.log"
done
