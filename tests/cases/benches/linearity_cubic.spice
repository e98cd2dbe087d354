* Cubic transfer y = a1 x + a3 x^3 behind a 50 ohm input, driving 50 ohm
.subckt lna_feedback RFIN RFOUT PD VCC GND
Rin RFIN GND 50
Bcore core GND V = {a1} * V(RFIN) + {a3} * V(RFIN) * V(RFIN) * V(RFIN)
Rout core RFOUT 50
Rpd PD GND 1meg
Rvcc VCC GND 1meg
.ends

* Newton stops within reltol of the output, some 5 uV at the default, while the
* IM3 of a stand-in near -5 dBm is about 1 uV at -45 dBm a tone. A tight
* reltol brings that error down, and a loose trtol keeps the steps at 10 ps.
.option reltol=1e-7 trtol=1e6
