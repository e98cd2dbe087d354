* The source and the termination are noiseless, so NF refers to a 290 K source
* at any circuit temperature.
VCC VCC 0 {vdd}
VPD PD 0 0
V1 source 0 dc 0 ac 1
Rsource source RFIN 50 noisy=0
Rload RFOUT 0 50 noisy=0

* A 1 Tohm shunt on every node lets the operating point of the R/C netlist
* converge at every corner, with the planted faults too.
.option rshunt=1e12
* ngspice's noise analysis refuses KLU, so this bench keeps the default solver.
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
* attempt is skipped. gmin falls by 2 a step whenever it is stepped, which
* took a third fewer iterations than the default on the emitter_count fault's
* layout, where the starting values are far off.
option gminfactor=2
if $?temp
  if $temp > 100
    option noopiter
  end
end
* NF moves by less than 0.005 dB across the band at every corner, so 18
* points find its largest value as well as 168 did, at a third of the time.
* The sweep has no point at 2.44 GHz, so nf_db is interpolated between the two
* points around it.
noise v(RFOUT) V1 lin 18 2.4e9 2.4835e9
setplot noise1
let nf_band = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_band)
let below = real(frequency[8])
let above = real(frequency[9])
let nf_db = nf_band[8] + (nf_band[9] - nf_band[8]) * (2.44e9 - below) / (above - below)
print nf_max_db
print nf_db
.endc

