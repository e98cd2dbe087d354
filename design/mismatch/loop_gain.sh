#!/bin/sh
# Loop gain of the bias loop, broken at the pair's sensing gate
#   sh design/mismatch/loop_gain.sh CORNER TEMP [NETLIST]
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

[ $# -ge 2 ] || { echo "usage: sh design/mismatch/loop_gain.sh CORNER TEMP [NETLIST]" >&2; exit 2; }
corner=$1 temp=$2
netlist=${3:-build/netlist/lna_feedback.spice}
if ! printf '%s\n' "$temp" | grep -Eq '^-?[0-9]+([.][0-9]+)?$'; then
    echo "loop_gain.sh: TEMP must be a number, not '$temp'" >&2
    exit 2
fi
case $corner in
    typical) mos=mos_tt res=res_typ cap=cap_typ hbt=hbt_typ ;;
    slow) mos=mos_ss res=res_wcs cap=cap_wcs hbt=hbt_wcs ;;
    fast) mos=mos_ff res=res_bcs cap=cap_bcs hbt=hbt_bcs ;;
    slow_devices_fast_passives) mos=mos_ss res=res_bcs cap=cap_bcs hbt=hbt_wcs ;;
    fast_devices_slow_passives) mos=mos_ff res=res_wcs cap=cap_wcs hbt=hbt_bcs ;;
    *) echo "loop_gain.sh: unknown corner '$corner'" >&2; exit 2 ;;
esac
[ -r "$netlist" ] || { echo "loop_gain.sh: $netlist: netlist not found" >&2; exit 2; }

run=build/mismatch/loop_gain/$corner-$temp
rm -rf "$run"
mkdir -p "$run"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
echo "set num_threads=1" >> "$run/.spiceinit"

# An inductor of 1 MH holds the gate's DC from cs1 while a 1 F capacitor
# injects the test signal, so the loop keeps its operating point.
awk -v file="$netlist" '
    /^XMA / {
        if ($3 != "cs1") { printf "loop_gain.sh: %s:%d: XMA has gate %s, not cs1\n", file, NR, $3 > "/dev/stderr"; wrong = 1; exit 1 }
        $3 = "gbreak"; found = 1
        print
        print "Lbreak cs1 gbreak 1e6"
        print "Cbreak gbreak inject 1"
        print "Vinject inject 0 dc 0 ac 1"
        next
    }
    { print }
    END { if (!found && !wrong) { printf "loop_gain.sh: %s: no XMA, the pair of the bias loop\n", file > "/dev/stderr"; exit 1 } }
' "$netlist" > "$run/broken.spice"

models=$PDK_ROOT/$PDK/libs.tech/ngspice/models
cat > "$run/deck.spice" <<DECK
bias loop gain at $corner $temp C
.param vdd=1.5
.temp $temp
.lib $models/cornerMOSlv.lib $mos
.lib $models/cornerMOShv.lib $mos
.lib $models/cornerHBT.lib $hbt
.lib $models/cornerRES.lib $res
.lib $models/cornerCAP.lib $cap
.include broken.spice
xdut RFIN RFOUT PD VCC GND lna_feedback
VCC VCC 0 {vdd}
VPD PD 0 0
Rsource RFIN 0 50
Rload RFOUT 0 50
.option rshunt=1e12
@NODESET@
.control
ac dec 20 1e3 1e10
let loop = -v(xdut.cs1) / v(xdut.gbreak)
let loop_db = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find loop_db at=1e3
meas ac crossing_hz when loop_db=0
meas ac phase_deg find phase when loop_db=0
meas ac above_100meg_db max loop_db from=1e8 to=1e10
.endc
.end
DECK

# The broken loop's operating point is harder to find than the block's own,
# and which hints carry it through differs from corner to corner, so a second
# set is tried when the first fails.
cd "$run"
mv deck.spice template.spice
status=1
for hints in \
    "v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45" \
    "v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45 v(xdut.b1)=0.8 v(xdut.c1)=1.15 v(xdut.cs1)=1.15 v(xdut.gbreak)=1.15 v(xdut.vr)=1.15"
do
    sed "s/^@NODESET@\$/.nodeset $hints/" template.spice > deck.spice
    if ngspice -b deck.spice > run.log 2>&1; then
        status=0
        break
    fi
done
[ $status -eq 0 ] || { echo "loop_gain.sh: ngspice failed with both sets of hints, see $run/run.log" >&2; exit 1; }
for name in gain_db crossing_hz phase_deg above_100meg_db; do
    grep -q "^$name *= " run.log || { echo "loop_gain.sh: no $name in $run/run.log" >&2; exit 1; }
done
awk -v point="$corner $temp" '
    /^gain_db *= / { gain = $3 }
    /^crossing_hz *= / { crossing = $3 }
    /^phase_deg *= / { phase = $3 }
    /^above_100meg_db *= / { high = $3 }
    END {
        printf "%s: loop gain %.1f dB at 1 kHz, unity at %.2f MHz, phase margin %.0f deg, at most %.1f dB above 100 MHz\n", \
            point, gain, crossing / 1e6, 180 + phase, high
    }' run.log
