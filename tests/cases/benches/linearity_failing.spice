* Two sources fighting over the output, so the operating point cannot be solved
.subckt lna_feedback RFIN RFOUT PD VCC GND
Rin RFIN GND 50
Vclash RFOUT GND 0
Vfight RFOUT GND 1
Rpd PD GND 1meg
Rvcc VCC GND 1meg
.ends
