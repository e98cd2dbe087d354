* The CW stand-in without QS's collector node
.subckt lna_feedback RFIN RFOUT PD VCC GND
Rin RFIN GND 50
Rout RFOUT GND 50
Bidd VCC GND I = 3m
Bq1 c1 GND V = 1.2 + 0.1 * V(RFIN) / 0.1
Bq2 vc2 e2 V = 1.0
Be2 e2 GND V = 0.3
Bq3 b3 GND V = 0.8
Bqa na GND V = 0.8
Bqb nb eb V = 0.6
Veb eb GND 0.5
Ves es GND 0.4
.ends
