* lna_feedback stand-in: a linear bias loop with a known loop gain
* The pair gives 1 mS with 20 kohm out, Q3's side 20 kohm and 159.155 pF
* (100 kHz with both), the path to cs1 a gain of 3 with a pole at 10 MHz and
* the path to vr a gain of 0.04 of the other sign. The loop gain is then
*   T = 10 (3 / (1 + jf / 10 MHz) - 0.04) / (1 + jf / 100 kHz)
* and the break at MA's gate reads 30 / (1 + jf / 10 MHz) / (1 + jf / 100 kHz - 0.4).

.subckt linear_nmos d g s b
Gpair d s g s 1m
Rout d s 20k
.ends linear_nmos

.subckt linear_pmos d g s b
Gpair s d g s 1m
.ends linear_pmos

.subckt lna_feedback RFIN RFOUT PD VCC GND
XMA b3x cs1 GND GND linear_nmos
XMLA b3x vr GND GND linear_pmos
RQ3 b3x GND 20k
CQ3 b3x GND 159.155p
Emain main GND b3x GND 3
Rmain main cs1 1k
Cmain cs1 GND 15.9155p
Eside vr GND b3x GND 0.04
.ends lna_feedback
