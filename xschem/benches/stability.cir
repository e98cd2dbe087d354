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
* 2c24426 (typical, 27 C), and the control block moves the starts to -40 C
* values when it runs there. Newton then converges in about 15 iterations at
* -40 and 27 C, where dynamic gmin stepping took about 650. At 125 C the kit's
* HICUM models report a NaN temperature on the first iteration from any start,
* so there the control block skips that attempt and lets gmin fall by 2 a step,
* which took 517 iterations where the default took 1003, to the same solution.
.param ns_b1=0.780 ns_b3=0.785 ns_b3x=0.778 ns_bs=0.780 ns_c1=1.092 ns_cs=0.156 ns_cs1=1.093
+ ns_db=0.624 ns_e2=0.298 ns_eb=0.073 ns_en=1.292 ns_enb=0.001 ns_es=0.052 ns_fb=0.297 ns_gf=0.372
+ ns_hg=0.021 ns_hs=0.002 ns_ks=1.224 ns_ksb=0.001 ns_na=0.717 ns_nb=0.598 ns_nr=0.733 ns_o2=0.297
+ ns_pdb=1.498 ns_pdi=0.001 ns_st=0.375 ns_vbias=1.377 ns_vc2=1.360 ns_vcore=1.474 ns_vr=1.093
.nodeset v(xdut.b1)={ns_b1} v(xdut.b3)={ns_b3} v(xdut.b3x)={ns_b3x} v(xdut.bs)={ns_bs}
+ v(xdut.c1)={ns_c1} v(xdut.cs)={ns_cs} v(xdut.cs1)={ns_cs1} v(xdut.db)={ns_db} v(xdut.e2)={ns_e2}
+ v(xdut.eb)={ns_eb} v(xdut.en)={ns_en} v(xdut.enb)={ns_enb} v(xdut.es)={ns_es} v(xdut.fb)={ns_fb}
+ v(xdut.gf)={ns_gf} v(xdut.hg)={ns_hg} v(xdut.hs)={ns_hs} v(xdut.ks)={ns_ks} v(xdut.ksb)={ns_ksb}
+ v(xdut.na)={ns_na} v(xdut.nb)={ns_nb} v(xdut.nr)={ns_nr} v(xdut.o2)={ns_o2} v(xdut.pdb)={ns_pdb}
+ v(xdut.pdi)={ns_pdi} v(xdut.st)={ns_st} v(xdut.vbias)={ns_vbias} v(xdut.vc2)={ns_vc2}
+ v(xdut.vcore)={ns_vcore} v(xdut.vr)={ns_vr}

.control
* starts at -40 C
if $?temp
  if $temp < 0
    alterparam ns_b1=0.840
    alterparam ns_b3=0.841
    alterparam ns_b3x=0.839
    alterparam ns_bs=0.840
    alterparam ns_c1=1.183
    alterparam ns_cs=0.254
    alterparam ns_cs1=1.183
    alterparam ns_db=0.607
    alterparam ns_e2=0.329
    alterparam ns_eb=0.056
    alterparam ns_en=1.336
    alterparam ns_enb=0.001
    alterparam ns_es=0.041
    alterparam ns_fb=0.328
    alterparam ns_gf=0.394
    alterparam ns_hg=0.027
    alterparam ns_hs=0.001
    alterparam ns_ks=1.139
    alterparam ns_ksb=0.000
    alterparam ns_na=0.791
    alterparam ns_nb=0.598
    alterparam ns_nr=0.754
    alterparam ns_o2=0.328
    alterparam ns_pdb=1.498
    alterparam ns_pdi=0.001
    alterparam ns_st=0.412
    alterparam ns_vbias=1.413
    alterparam ns_vc2=1.378
    alterparam ns_vcore=1.480
    alterparam ns_vr=1.185
    reset
  end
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
