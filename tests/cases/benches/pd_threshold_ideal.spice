* PD stand-in: supply current switched by PD at set levels, through a first-order lag, with two steps in it
.subckt lna_feedback RFIN RFOUT PD VCC GND

* on and off at th_up on a rising PD and at th_down on a falling one, both over VCC
Bswitch on GND V = 0.5 * (1 - tanh((V(PD) / V(VCC) - (ddt(V(PD)) >= 0 ? {th_up} : {th_down})) / {width}))
Rlag on lagged 1k
Clag lagged GND {tau / 1k}

* steps of relative size step1 and step2 in the current, flat from from1 to to1 and from2 to to2
Bstep1 step1 GND V = {step1} * 0.5 * (tanh((V(PD) / V(VCC) - {from1}) / 0.002) - tanh((V(PD) / V(VCC) - {to1}) / 0.002))
Bstep2 step2 GND V = {step2} * 0.5 * (tanh((V(PD) / V(VCC) - {from2}) / 0.002) - tanh((V(PD) / V(VCC) - {to2}) / 0.002))

* supply current
Bsupply VCC GND I = {i_on} * (V(lagged) + V(step1) + V(step2))

Rin RFIN GND 50
Rout RFOUT GND 50
.ends
