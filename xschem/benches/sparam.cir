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
* The header's enable closes a loop through Q1's sensed base and the core
* rail, and with the bias loop a cold operating-point search failed at
* fast_devices_slow_passives, -40 C. The search starts from the enabled state.
.nodeset v(xdut.en)=1.35 v(xdut.hg)=0.05 v(xdut.vcore)=1.45

.control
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
