* two-port S-parameters over the band, 50 ohm ports
VCC VCC 0 {vdd}
VPD PD 0 0
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* A 1 Tohm shunt on every node lets the operating point of the R/C netlist
* converge at every corner, with the planted faults too.
.option rshunt=1e12
* KLU takes a Newton iteration on the R/C netlist in about a fifth of the time
* of the default solver, with the same figures to 7 digits.
.option klu pivrel=0.01
* Every named net starts from its operating point on the R/C netlist of
* 2c24426 at typical, -40 C. From there Newton converges in 13 to 16
* iterations at -40 and 27 C at every corner, while the 27 C values failed at
* -40 C and sent the search into gmin stepping. The values are numbers, not
* parameters, because ngspice refuses a substituted value on a net that a
* layout leaves unnamed (cs1 in the emitter_count fault), where a number only
* draws a warning.
* At 125 C the control block leaves the starting values out. Since XRENB
* and XMHN came in, the gmin steps from them met singular matrices at about
* one operating point in 65 at 125 C on each of three extractions of one
* layout (.ci/run of f698738, 9565d79 and 04f1f6c): mismatch samples of the
* sparam bench at slow_devices_fast_passives and the startup bench's enabled
* operating point at fast_devices_slow_passives. Without them all 306
* operating points at 125 C of the benches on the last two converged, with
* the same figures.
.param nodesets=1
.if (nodesets == 1)
.nodeset v(xdut.b1)=0.840 v(xdut.b3)=0.841 v(xdut.b3x)=0.839 v(xdut.bs)=0.840 v(xdut.c1)=1.183
+ v(xdut.cs)=0.254 v(xdut.cs1)=1.183 v(xdut.db)=0.607 v(xdut.e2)=0.329 v(xdut.eb)=0.056
+ v(xdut.en)=1.336 v(xdut.enb)=0.001 v(xdut.es)=0.041 v(xdut.fb)=0.328 v(xdut.gf)=0.394
+ v(xdut.hg)=0.027 v(xdut.hs)=0.001 v(xdut.ks)=1.139 v(xdut.ksb)=0.000 v(xdut.na)=0.791
+ v(xdut.nb)=0.598 v(xdut.nr)=0.754 v(xdut.o2)=0.328 v(xdut.pdb)=1.498 v(xdut.pdi)=0.001
+ v(xdut.st)=0.412 v(xdut.vbias)=1.413 v(xdut.vc2)=1.378 v(xdut.vcore)=1.480 v(xdut.vr)=1.185
.endif

.control
if $?temp
  if $temp > 100
    alterparam nodesets = 0
    reset
  end
end
* Above about 62 C the kit's npn13G2 (ngspice's VBIC model) fails the first
* Newton solve from any start, even as a single device, so at 125 C that
* attempt is skipped. Under KLU the gmin steps hit singular matrices at
* thermal nodes on some extractions and samples unless every pivot is the
* largest in its column (pivrel 1), which held at all 570 operating points at
* 125 C tried on eight extractions (at 0.01, 3 of 120 failed). gmin falls by 2
* a step whenever it is stepped, which took a third fewer iterations than the
* default where the starting values are far off.
option gminfactor=2
if $?temp
  if $temp > 100
    option noopiter pivrel=1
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
