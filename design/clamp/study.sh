#!/bin/sh
# c1 clamp variants on the schematic netlist: Q1's collector peak under a
# -10 dBm CW input, and S11 and S21 at the corners that bind them
#   sh design/clamp/study.sh VARIANT CORNER TEMP TSTOP TFROM
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
root=$(cd "$(dirname "$0")/../.." && pwd)
[ $# -eq 5 ] || { echo "usage: study.sh VARIANT CORNER TEMP TSTOP TFROM" >&2; exit 2; }
variant=$1 corner=$2 temp=$3 tstop=$4 tfrom=$5
netlist=$root/build/netlist/lna_feedback.spice
[ -r "$netlist" ] || { echo "study.sh: $netlist: run make netlist first" >&2; exit 1; }
run=$root/build/clamp/${variant}_${corner}_${temp}_$tstop
mkdir -p "$run"
"${PYTHON_EXE:-python3}" "$root/design/clamp/variants.py" "$variant" "$netlist" "$run/block.spice"
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"
tclsh "$root/design/clamp/corner.tcl" "$corner" "$temp" > "$run/corner.inc"

# block and supplies, shared by both decks
cat > "$run/block.inc" <<DECK
.include corner.inc
.param vdd=1.5
.include block.spice
xdut RFIN RFOUT PD VCC GND lna_feedback
VCC VCC 0 {vdd}
VPD PD 0 0
DECK

cat > "$run/cw.sp" <<DECK
* -10 dBm CW input
.include block.inc
VS src 0 dc 0 sin(0 {2*sqrt(2*50*1e-4)} 2.44e9)
RS src RFIN 50
RLD RFOUT 0 50
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45
.control
save v(xdut.c1)
tran 5p $tstop 0 5p
meas tran c1max max v(xdut.c1) from=$tfrom to=$tstop
meas tran c1avg avg v(xdut.c1) from=$tfrom to=$tstop
.endc
.end
DECK
cat > "$run/sp.sp" <<DECK
* S-parameters over the band
.include block.inc
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45
.control
sp lin 168 2.4e9 2.4835e9
let s11_max_db = vecmax(db(s_1_1))
let s21_db = db(s_2_1)[80]
print s11_max_db s21_db
.endc
.end
DECK
cd "$run"
ngspice -b cw.sp > cw.log 2>&1 || { echo "study.sh: ngspice failed, see $run/cw.log" >&2; exit 1; }
ngspice -b sp.sp > sp.log 2>&1 || { echo "study.sh: ngspice failed, see $run/sp.log" >&2; exit 1; }
for name in c1max c1avg; do
    grep -q "^$name " cw.log || { echo "study.sh: $run/cw.log gives no $name" >&2; exit 1; }
done
printf '%s %s %s C, %s: ' "$variant" "$corner" "$temp" "$tstop"
awk '/^(c1max|c1avg) /{printf "%s %.4f V  ", $1, $3}' cw.log
awk '/^(s11_max_db|s21_db) /{printf "%s %.3f  ", $1, $3}' sp.log
echo
