* Supply stand-in without the sg13_lv gate node the deck probes
.subckt lna_feedback RFIN RFOUT PD VCC GND

* supply current
Bon VCC GND I = V(PD) < {vdd} / 2 ? V(VCC) / {r_on} : 0
Rleak VCC GND {r_leak}

* Q1 and Q3, collectors on their own source
Vcollector col GND 1
XQ1a col b1a GND GND npn13G2
XQ1b col b1b GND GND npn13G2
XQ1c col b1c GND GND npn13G2
XQ3 col b3 GND GND npn13G2
Ib1a GND b1a {ib1a}
Ib1b GND b1b {ib1b}
Ib1c GND b1c {ib1c}
Ib3 GND b3 {ib3}

* sg13_lv drain and gate, enabled value at PD low and power-down value at PD high
Be2 e2 GND V = {e2_on} + ({e2_pd} - {e2_on}) * V(PD) / {vdd}

Rin RFIN GND 50
Rout RFOUT GND 50
.ends

* Gummel-Poon with no leakage, resistance or Early effect, so Ic = 100 Ib
.subckt npn13G2 c b e bn
Qnpn13G2 c b e ideal_npn
.ends
.model ideal_npn npn is=1e-16 bf=100 br=1
