* operating point, enabled and in power-down
.param pd_level=0
VCC VCC 0 {vdd}
VPD PD 0 {pd_level * vdd}
Rsource RFIN 0 50
Rload RFOUT 0 50

* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45
* Without a shunt the power-down operating point at typical, 125 C and VCC
* 1.575 V failed every stepping method and hung in its transient search.
* The 1 Tohm shunt on every node of the R/C netlist adds at most 2 nA to the
* power-down current.
.option rshunt=1e12

.control
* enabled
op
let idd_ma = -i(vcc) * 1e3
* the sg13_lv mirror has its source and bulk on GND
let drain = abs(v(xdut.e2))
let gate = abs(v(xdut.gf))
let across = abs(v(xdut.e2) - v(xdut.gf))
let larger = (drain + gate + abs(drain - gate)) / 2
let lv_on = (larger + across + abs(larger - across)) / 2
set enabled = $curplot
print idd_ma

* power-down
alterparam pd_level=1
reset
op
let idd_pd_ua = -i(vcc) * 1e6
let drain = abs(v(xdut.e2))
let gate = abs(v(xdut.gf))
let across = abs(v(xdut.e2) - v(xdut.gf))
let larger = (drain + gate + abs(drain - gate)) / 2
let larger = (larger + across + abs(larger - across)) / 2
let lv_vmax = (larger + {$enabled}.lv_on + abs(larger - {$enabled}.lv_on)) / 2
print idd_pd_ua lv_vmax
.endc
