* The cells of bench cw_input_full
.subckt lna_feedback RFIN RFOUT PD VCC GND
XRL vcore c1 GND rppd w=4u l=2.41u m=1 b=0
.ends
