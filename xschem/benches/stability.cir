* Edwards-Sinsky mu and mu' from 0.1 to 50 GHz, 50 ohm ports
VCC VCC 0 {vdd}
VPD PD 0 0
V1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
V2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

* A 1 Tohm shunt on every node lets the operating points of the R/C netlist
* converge at every corner, and leaks at most 2 nA in all. KLU is not used:
* with it the operating points at typical and slow_devices_fast_passives,
* 125 C failed on the bias loop's netlist.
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
* A decade sweep misses its stop frequency, so a second sweep ends exactly on
* 50 GHz and both are searched.
sp dec 50 0.1e9 50e9
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_prime = (1 - mag(s_2_2)^2) / (mag(s_1_1 - delta * conj(s_2_2)) + mag(s_1_2 * s_2_1))
let f_first_ghz = real(frequency[0]) / 1e9
let mu_sweep = vecmin(mu)
let mu_prime_sweep = vecmin(mu_prime)
let mu_sweep_ghz = vecmax(real(frequency) * (mu eq mu_sweep)) / 1e9
let mu_prime_sweep_ghz = vecmax(real(frequency) * (mu_prime eq mu_prime_sweep)) / 1e9
set sweep = $curplot

sp lin 1 50e9 50e9
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_prime = (1 - mag(s_2_2)^2) / (mag(s_1_1 - delta * conj(s_2_2)) + mag(s_1_2 * s_2_1))
let f_last_ghz = vecmax(real(frequency)) / 1e9
let mu_end = vecmin(mu)
let mu_prime_end = vecmin(mu_prime)

* the lesser of the sweep and the 50 GHz point, with its frequency
let end_wins = mu_end lt {$sweep}.mu_sweep
let mu_min = end_wins * mu_end + (1 - end_wins) * {$sweep}.mu_sweep
let mu_min_ghz = end_wins * f_last_ghz + (1 - end_wins) * {$sweep}.mu_sweep_ghz
let end_wins = mu_prime_end lt {$sweep}.mu_prime_sweep
let mu_prime_min = end_wins * mu_prime_end + (1 - end_wins) * {$sweep}.mu_prime_sweep
let mu_prime_min_ghz = end_wins * f_last_ghz + (1 - end_wins) * {$sweep}.mu_prime_sweep_ghz
let f_first_ghz = {$sweep}.f_first_ghz
print mu_min mu_min_ghz mu_prime_min mu_prime_min_ghz f_first_ghz f_last_ghz

* below the specified range, 1 to 100 MHz, where the coupling capacitors set mu
sp dec 20 1e6 100e6
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * conj(s_1_1)) + mag(s_1_2 * s_2_1))
let mu_prime = (1 - mag(s_2_2)^2) / (mag(s_1_1 - delta * conj(s_2_2)) + mag(s_1_2 * s_2_1))
let mu_low_min = vecmin(mu)
let mu_prime_low_min = vecmin(mu_prime)
let f_mu_low_mhz = vecmax(real(frequency) * (mu eq mu_low_min)) / 1e6
print mu_low_min mu_prime_low_min f_mu_low_mhz
.endc
