* A supply current with a share in the square of the input and a share that grows with time
.subckt lna_feedback RFIN RFOUT PD VCC GND
Rin RFIN GND 50
Rout RFOUT GND 50
Bidd VCC GND I = {i_quiet} + {k_square} * V(RFIN) * V(RFIN) + {slope} * time
.ends
