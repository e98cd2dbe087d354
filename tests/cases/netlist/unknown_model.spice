* a block with a model the kit symbols do not cover on line 5

.subckt lna_feedback RFIN RFOUT PD VCC GND
XQ1 c1 b1 GND GND npn13G2 Nx=10
XRL VCC c1 GND rsil w=4u l=2.41u m=1 b=0
.ends lna_feedback
