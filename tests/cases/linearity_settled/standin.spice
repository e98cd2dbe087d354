* Cubic y = a1 x + a3 x^3 of the voltage x behind a 50 ohm input, driving 50 ohm,
* with e2 and b1 shifted by the input power through a time constant tau
.subckt lna_feedback RFIN RFOUT PD VCC GND
Rin RFIN GND 50
Bcore core GND V = {a1} * V(RFIN) + {a3} * V(RFIN) * V(RFIN) * V(RFIN)
Rout core RFOUT 50
Bpower power GND V = 100 * V(RFIN) * V(RFIN)
Re2 power e2 1k
Ce2 e2 GND {tau / 1k}
Bnegative negative GND V = -V(power)
Rb1 negative b1 1k
Cb1 b1 GND {tau / 1k}
Rpd PD GND 1meg
Rvcc VCC GND 1meg
.ends
