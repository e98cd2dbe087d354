* a block with a garbled parameter on line 5

.subckt lna_feedback RFIN RFOUT PD VCC GND
XQ1 c1 b1 GND GND npn13G2 Nx=10
XRL VCC c1 GND rppd w=4u l==2.41u m=1 b=0
XCIN b1 RFIN cap_cmim w=66.08u l=66.08u m=1
.ends lna_feedback
