#!/bin/sh
# Supply current under a -10 dBm CW input, for choosing cw_input_full's window and step
#   sh design/cw_current/study.sh CORNER TEMP TSTOP STEP [schematic|rc] [default|klu] [trap|gear] [VDD] [OPTIONS]
set -eu
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
root=$(cd "$(dirname "$0")/../.." && pwd)
[ $# -ge 4 ] || { echo "usage: study.sh CORNER TEMP TSTOP STEP [schematic|rc] [default|klu] [trap|gear] [VDD] [OPTIONS]" >&2; exit 2; }
corner=$1 temp=$2 tstop=$3 step=$4
netlist=${5:-schematic} solver=${6:-default} method=${7:-trap} vdd=${8:-1.5} options=${9:-reltol=1e-3}
case $netlist in
    schematic) block=$root/build/netlist/lna_feedback.spice ;;
    rc) block=$root/build/extracted/lna_feedback.spice ;;
    *) echo "study.sh: netlist is schematic or rc, not '$netlist'" >&2; exit 2 ;;
esac
[ -r "$block" ] || { echo "study.sh: $block: build it first" >&2; exit 1; }
case $solver in
    default) solverline="" ;;
    klu) solverline=".option klu pivrel=1" ;;
    *) echo "study.sh: solver is default or klu, not '$solver'" >&2; exit 2 ;;
esac
case $method in
    trap|gear) ;;
    *) echo "study.sh: method is trap or gear, not '$method'" >&2; exit 2 ;;
esac

run=$root/build/cw_current/${corner}_${temp}_${vdd}_${tstop}_${step}_${netlist}_${solver}_${method}_$options
rm -rf "$run"
mkdir -p "$run"
{ cat "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit"; echo "set num_threads=1"; } > "$run/.spiceinit"
tclsh "$root/design/clamp/corner.tcl" "$corner" "$temp" > "$run/corner.inc"

# the nodeset lines of the CI bench
nodeset=$(awk '/^\.nodeset/{on=1} on&&!/^(\.nodeset|\+)/{on=0} on' "$root/xschem/benches/cw_input.cir")

cat > "$run/deck.sp" <<DECK
* supply current under a -10 dBm CW input
.include corner.inc
.param vdd=$vdd
.include $block
xdut RFIN RFOUT PD VCC GND lna_feedback
VCC VCC 0 {vdd}
VPD PD 0 0
VSRC src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-4)} 2.44e9)
Rsource src RFIN 50
Rload RFOUT 0 50
* lone copies of RL and RC2, to turn their drops into currents
XRLCOPY rlcopy 0 0 rppd w=4u l=2.41u m=1 b=0
VRLCOPY rlcopy 0 0.5
XRC2COPY rc2copy 0 0 rppd w=4u l=1.565u m=1 b=0
VRC2COPY rc2copy 0 0.3
.option rshunt=1e12 method=$method $(echo "$options" | tr , " ")
$solverline
$nodeset
.control
if $temp > 100
  option noopiter gminfactor=2
end
op
let idd_op_ma = -i(vcc) * 1e3
let rl_op = v(xdut.vcore) - v(xdut.c1)
let pair_op = v(xdut.cs1) - v(xdut.vr)
let rc2_op = v(xdut.vcore) - v(xdut.vc2)
let rl_ohm = -0.5 / i(vrlcopy)
let rc2_ohm = -0.3 / i(vrc2copy)
print idd_op_ma rl_op rc2_op pair_op rl_ohm rc2_ohm v(xdut.b1) v(xdut.b3) v(xdut.b3x) v(xdut.db) v(xdut.st) v(xdut.e2) v(xdut.gf)
save i(vcc) @n.xdut.xmnt.nsg13_hv_nmos[ids] @n.xdut.xma.nsg13_hv_nmos[ids] @n.xdut.xmb.nsg13_hv_nmos[ids] @n.xdut.xmf1_1.nsg13_lv_nmos[ids] v(xdut.e2) v(xdut.gf) v(xdut.vc2) v(xdut.vcore) v(xdut.c1) v(xdut.cs1) v(xdut.vr) v(xdut.b1) v(xdut.b3) v(xdut.b3x) v(xdut.db) v(xdut.st)
tran $step $tstop 0 $step
let idd = -i(vcc) * 1e3
wrdata idd.txt idd
* node averages over the last 50 ns, 122 cycles
let wto = $tstop
let wfrom = wto - 50e-9
let rl = v(xdut.vcore) - v(xdut.c1)
let pair = v(xdut.cs1) - v(xdut.vr)
let rc2 = v(xdut.vcore) - v(xdut.vc2)
meas tran rc2_avg avg rc2 from=\$&wfrom to=\$&wto
meas tran rl_avg avg rl from=\$&wfrom to=\$&wto
meas tran pair_avg avg pair from=\$&wfrom to=\$&wto
meas tran b1_avg avg v(xdut.b1) from=\$&wfrom to=\$&wto
meas tran b3_avg avg v(xdut.b3) from=\$&wfrom to=\$&wto
meas tran b3x_avg avg v(xdut.b3x) from=\$&wfrom to=\$&wto
meas tran db_avg avg v(xdut.db) from=\$&wfrom to=\$&wto
meas tran st_avg avg v(xdut.st) from=\$&wfrom to=\$&wto
let tail = @n.xdut.xmnt.nsg13_hv_nmos[ids]
let side_a = @n.xdut.xma.nsg13_hv_nmos[ids]
let side_b = @n.xdut.xmb.nsg13_hv_nmos[ids]
let sink = @n.xdut.xmf1_1.nsg13_lv_nmos[ids]
meas tran tail_avg avg tail from=\$&wfrom to=\$&wto
meas tran a_avg avg side_a from=\$&wfrom to=\$&wto
meas tran b_avg avg side_b from=\$&wfrom to=\$&wto
meas tran sink_avg avg sink from=\$&wfrom to=\$&wto
print tail[0] side_a[0] side_b[0] sink[0]
meas tran e2_avg avg v(xdut.e2) from=\$&wfrom to=\$&wto
meas tran e2_min min v(xdut.e2) from=\$&wfrom to=\$&wto
meas tran gf_avg avg v(xdut.gf) from=\$&wfrom to=\$&wto
meas tran gf_min min v(xdut.gf) from=\$&wfrom to=\$&wto
meas tran gf_max max v(xdut.gf) from=\$&wfrom to=\$&wto
rusage time
.endc
.end
DECK
cd "$run"
ngspice -b deck.sp > run.log 2>&1 || { echo "study.sh: ngspice failed, see $run/run.log" >&2; exit 1; }
grep -q '^idd_op_ma = ' run.log || { echo "study.sh: $run/run.log gives no idd_op_ma" >&2; exit 1; }
[ -s idd.txt ] || { echo "study.sh: $run wrote no idd.txt" >&2; exit 1; }
echo "$run"
