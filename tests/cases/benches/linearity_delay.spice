* Cubic transfer y = a1 x + a3 x^3 + b3 xd^3 behind a 50 ohm input, xd being x delayed, driving 50 ohm
.subckt lna_feedback RFIN RFOUT PD VCC GND
Rin RFIN GND 50

* delayed copy of x through a matched lossless line
Edrive drive GND RFIN GND 1
Tdelay drive GND delayed GND Z0=50 TD={delay}
Rend delayed GND 50

Bcore core GND V = {a1} * V(RFIN) + {a3} * V(RFIN) * V(RFIN) * V(RFIN)
+ + {b3} * V(delayed) * V(delayed) * V(delayed)
Rout core RFOUT 50
Rpd PD GND 1meg
Rvcc VCC GND 1meg
.ends

* Newton stops within reltol of the output, some 5 uV at the default, while the
* IM3 here is some 50 uV at -45 dBm a tone. A tight reltol brings that error
* down, and a loose trtol keeps the steps at 10 ps between the line's own
* breakpoints.
.option reltol=1e-7 trtol=1e6
