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
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45

.control
* Q1 cuts off on the first negative input peaks, so its collector reaches its
* highest within a few cycles. 10 ps is 41 points a cycle.
save v(xdut.c1) v(xdut.vc2) v(xdut.e2) v(xdut.b3) v(xdut.na) v(xdut.nb) v(xdut.eb) v(xdut.cs) v(xdut.es)
tran 10p 10n 0 10p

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
