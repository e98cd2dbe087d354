* two-port S-parameters over the band, 50 ohm ports
VCC VCC 0 {vdd}
VPD PD 0 0
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* A 1 Tohm shunt on every node lets the operating point of the R/C netlist
* converge at every corner, with the planted faults too. KLU is not used: with
* it the operating points at typical and slow_devices_fast_passives, 125 C
* failed on the bias loop's netlist.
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
* 0.5 MHz steps, so index 80 is 2.44 GHz
sp lin 168 2.4e9 2.4835e9
let s11_max_db = vecmax(db(s_1_1))
let s21_db = db(s_2_1)[80]
let s21_min_db = vecmin(db(s_2_1))
let s12_max_db = vecmax(db(s_1_2))
let s22_max_db = vecmax(db(s_2_2))
print s11_max_db s21_db s21_min_db s12_max_db s22_max_db

* output impedance at 2.44 GHz, with RFIN in 50 ohm
let zout = 50 * (1 + s_2_2) / (1 - s_2_2)
let zout_re_ohm = real(zout[80])
let zout_im_ohm = imag(zout[80])
print zout_re_ohm zout_im_ohm
.endc
