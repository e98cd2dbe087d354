* the same block with the numbers written another way and the lines in another order
.SUBCKT lna_feedback RFIN RFOUT PD VCC GND
xcout rfout c1 cap_cmim w=63.245e-6 l=0.063245m m=1.0
XMH c1 PD VCC VCC sg13_hv_pmos w = 2e-3 l=450n ng=100 m=1
XRL VCC c1 GND rppd w=4.0um l=2410nm m=1 b=0
XCIN b1 RFIN cap_cmim w=66.08u l=66.08u m=1
XQ1 c1 b1 GND GND npn13G2 Nx=1e1
.ENDS
