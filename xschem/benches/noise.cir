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
* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45

.control
* 0.5 MHz steps, so index 80 is 2.44 GHz
noise v(RFOUT) V1 lin 168 2.4e9 2.4835e9
setplot noise1
let nf_band = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
let nf_max_db = vecmax(nf_band)
let nf_db = nf_band[80]
print nf_max_db
print nf_db
.endc

