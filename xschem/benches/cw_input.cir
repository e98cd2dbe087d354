* 2.44 GHz CW input at -10 dBm, the largest input a 2.4 GHz receiver must survive
.param pin_dbm=-10
VCC VCC 0 {vdd}
VPD PD 0 0
* the source's open-circuit amplitude is twice what it gives a matched 50 ohm load
VSRC src 0 dc 0 sin(0 {2 * sqrt(2 * 50 * 1e-3 * 10 ** (pin_dbm / 10))} 2.44e9)
Rsource src RFIN 50
Rload RFOUT 0 50

* KLU at pivot threshold 1, as in the startup bench, lost the operating point
* at fast, -40 and 27 C on the extraction of 2c24426, so the default solver
* stays.
.option rshunt=1e12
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

.control
* gmin stepping at 125 C
if $?temp
  if $temp > 100
    option noopiter gminfactor=2
  end
end
* Q1 cuts off on the first negative input peaks, and its collector then rises
* to the core rail within a few cycles. The rail itself creeps up by about
* 10 mV over the next 10 ns, which this window leaves out to keep CI inside
* its hour. 10 ps is 41 points a cycle; with 20 ps steps the transient lost
* its timestep at slow_devices_fast_passives, 27 C on the extraction of 2a2382d.
save v(xdut.c1) v(xdut.vc2) v(xdut.e2) v(xdut.b3) v(xdut.na) v(xdut.nb) v(xdut.eb) v(xdut.cs) v(xdut.es)
tran 10p 5n 0 10p

* every npn13G2 collector to emitter
let vce = vecmax(v(xdut.c1))
let next = vecmax(v(xdut.vc2) - v(xdut.e2))
let vce = (vce + next + abs(vce - next)) / 2
let next = vecmax(v(xdut.b3))
let vce = (vce + next + abs(vce - next)) / 2
let next = vecmax(v(xdut.na))
let vce = (vce + next + abs(vce - next)) / 2
let next = vecmax(v(xdut.nb) - v(xdut.eb))
let vce = (vce + next + abs(vce - next)) / 2
let next = vecmax(v(xdut.cs) - v(xdut.es))
let vce_max = (vce + next + abs(vce - next)) / 2
let c1_max = vecmax(v(xdut.c1))
print vce_max c1_max
.endc
