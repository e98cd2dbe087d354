* lna_feedback as the Verilog-A model, for the project benches
.model lna_feedback_va lna_feedback

.subckt lna_feedback RFIN RFOUT PD VCC GND
N1 RFIN RFOUT PD VCC GND lna_feedback_va
* The supply bench probes the sink mirror's e2 and gf, which the model does
* not have, so they are held at GND and its lv figures read 0.
Re2 e2 GND 1e12 noisy=0
Rgf gf GND 1e12 noisy=0
.ends lna_feedback
