* a block with a source after its .ends, on line 6

.subckt lna_feedback RFIN RFOUT PD VCC GND
XQ1 c1 b1 GND GND npn13G2 Nx=10
.ends lna_feedback
VCC VCC 0 1.5
