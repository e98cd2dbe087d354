* a block with an ideal resistor on line 5

.subckt lna_feedback RFIN RFOUT PD VCC GND
XQ1 c1 b1 GND GND npn13G2 Nx=10
RL VCC c1 1k
.ends lna_feedback
