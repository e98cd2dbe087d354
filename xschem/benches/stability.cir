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
* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45

.control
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
