* operating point, enabled and in power-down
.param pd_level=0
VCC VCC 0 {vdd}
VPD PD 0 {pd_level * vdd}
Rsource RFIN 0 50
Rload RFOUT 0 50

* Every named net starts from its operating point on the R/C netlist of
* 2c24426 (typical, 27 C). Newton then converges in about 15 iterations at
* 27 C, where dynamic gmin stepping took about 650. At -40 C it fails from
* these values and gmin stepping runs as before (with the settings below it
* failed on the schematic at slow_devices_fast_passives, -40 C). At 125 C the
* kit's HICUM models report a NaN temperature on the first iteration from any
* start, so there the control block skips that attempt and lets gmin fall by 2
* a step, which took 517 iterations where the default took 1003, to the same
* solution. The values are numbers, not
* parameters, because ngspice refuses a substituted value on a net that a
* layout leaves unnamed (cs1 in the emitter_count fault), where a number only
* draws a warning.
.nodeset v(xdut.b1)=0.780 v(xdut.b3)=0.785 v(xdut.b3x)=0.778 v(xdut.bs)=0.780 v(xdut.c1)=1.092
+ v(xdut.cs)=0.156 v(xdut.cs1)=1.093 v(xdut.db)=0.624 v(xdut.e2)=0.298 v(xdut.eb)=0.073
+ v(xdut.en)=1.292 v(xdut.enb)=0.001 v(xdut.es)=0.052 v(xdut.fb)=0.297 v(xdut.gf)=0.372
+ v(xdut.hg)=0.021 v(xdut.hs)=0.002 v(xdut.ks)=1.224 v(xdut.ksb)=0.001 v(xdut.na)=0.717
+ v(xdut.nb)=0.598 v(xdut.nr)=0.733 v(xdut.o2)=0.297 v(xdut.pdb)=1.498 v(xdut.pdi)=0.001
+ v(xdut.st)=0.375 v(xdut.vbias)=1.377 v(xdut.vc2)=1.360 v(xdut.vcore)=1.474 v(xdut.vr)=1.093
* Without a shunt the power-down operating point at typical, 125 C and VCC
* 1.575 V failed every stepping method and hung in its transient search.
* The 1 Tohm shunt on every node of the R/C netlist adds at most 2 nA to the
* power-down current.
.option rshunt=1e12

.control
* gmin stepping at 125 C
if $?temp
  if $temp > 100
    option noopiter gminfactor=2
  end
end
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
