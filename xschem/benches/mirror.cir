* Q3 to Q1 mirror ratio at the enabled operating point
* The probes name Q1's three devices, which the extracted netlist merges and
* renumbers, so this bench runs on the schematic netlist only.
VCC VCC 0 {vdd}
VPD PD 0 0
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

.control
* gmin stepping at 125 C
if $?temp
  if $temp > 100
    option noopiter gminfactor=2
  end
end
op
let ic1 = @q.xdut.xq1a.qnpn13g2[ic] + @q.xdut.xq1b.qnpn13g2[ic] + @q.xdut.xq1c.qnpn13g2[ic]
let ib1 = @q.xdut.xq1a.qnpn13g2[ib] + @q.xdut.xq1b.qnpn13g2[ib] + @q.xdut.xq1c.qnpn13g2[ib]
* the reference into Q3's collector node also feeds both base resistors
let iref = @q.xdut.xq3.qnpn13g2[ic] + @q.xdut.xq3.qnpn13g2[ib] + ib1
let mirror_ratio = ic1 / (30 * iref)
print mirror_ratio
.endc
