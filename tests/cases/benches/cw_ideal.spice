* Device voltages as levels plus swings that follow the input, one unit of swing at the input's peak
.subckt lna_feedback RFIN RFOUT PD VCC GND

* a matched input, so the -10 dBm source gives it exactly 0.1 V peak
Rin RFIN GND 50
Rout RFOUT GND 50
Bidd VCC GND I = 3m

* npn13G2 collector to emitter
Bq1 c1 GND V = {q1_dc} + {q1_swing} * V(RFIN) / 0.1
Bq2 vc2 e2 V = {q2_dc} + {q2_swing} * V(RFIN) / 0.1
Be2 e2 GND V = 0.3
Bq3 b3 GND V = {q3_dc} + {q3_swing} * V(RFIN) / 0.1
Bqa na GND V = {qa_dc} + {qa_swing} * V(RFIN) / 0.1
Bqb nb eb V = {qb_dc} + {qb_swing} * V(RFIN) / 0.1
Veb eb GND 0.5
Bqs cs es V = {qs_dc} + {qs_swing} * V(RFIN) / 0.1
Ves es GND 0.4
.ends
