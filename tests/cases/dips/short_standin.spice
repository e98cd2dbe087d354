* Device voltages as short pulses at set times, for design/settling/short_dips.cir
.subckt lna_feedback RFIN RFOUT PD VCC GND

* early pulses end before the dip at 3 us, late ones follow it
Bq1 c1 GND V = {q1_early} * (time > 1u) * (time < 1.05u) + {q1_late} * (time > 3.05u) * (time < 3.1u)
Bq2 vc2 e2 V = {q2_late} * (time > 3.15u) * (time < 3.2u)
Ve2 e2 GND 0.3
Bq3 b3 GND V = {q3_late} * (time > 3.2u) * (time < 3.25u)
Bqa na GND V = 0.5
Bqb nb eb V = {qb_late} * (time > 3.25u) * (time < 3.3u)
Veb eb GND 0.1
Bqs cs es V = 0.2
Ves es GND 0.05

Rsupply VCC GND 1k
Rin RFIN GND 50
Rout RFOUT GND 50
Rpd PD GND 1meg
.ends
