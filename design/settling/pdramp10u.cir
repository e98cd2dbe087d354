* VCC ramps in 10 us with PD held high, PD falls at 11 us (event 11.003 us),
* as case pdramp10u of build/benches/startup.spice
.param vstart=1 tramp=10u tdip=1 wdip=1n pdstart=0 tpd=1n wpd=11u
VCC VCC 0 pwl(0 {vstart * vdd} {tramp} {vdd} {tdip} {vdd} {tdip + 1n} 0
+ {tdip + 1n + wdip} 0 {tdip + 2n + wdip} {vdd})
VPD PD 0 pwl(0 {pdstart * vdd} {tpd} {pdstart * vdd} {tpd + 1n} {vdd}
+ {tpd + 1n + wpd} {vdd} {tpd + 2n + wpd} 0)
Rsource RFIN 0 50
Rload RFOUT 0 50
* ngspice takes the flattened name of a node inside the block, so the
* probe reaches Q1's base on both netlists without touching them.
Iprobe 0 xdut.b1 dc 0 ac 1

.option rshunt=1e12
* as in the benches, the operating-point search starts from the enabled state
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45
* trtol stays 1 with either rule, so a comparison changes the rule alone
.option method=@METHOD@ trtol=1 reltol=@RELTOL@

.control
set filetype=binary

* enabled operating point, PD low
op
write op.raw

* impedance at Q1's base, 1 A into b1
ac dec 50 1k 100meg
write ac.raw v(xdut.b1) v(xdut.e2) v(xdut.fb) v(xdut.c1)
rusage time

* power-up with PD held, then released
alterparam vstart = 0
alterparam pdstart = 1
reset
tran 1n @STOP@ 0 10n
write tran.raw
rusage time
.endc
