* The cells of bench cw_input_full
* lna_feedback, extracted by Magic
.subckt lna_feedback RFIN RFOUT PD VCC GND
R0 VCC__label44xt0 VCC 0.12
.ends
