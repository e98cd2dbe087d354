* Two-port of shunt notches and transconductances, non-reciprocal and non-symmetric
.subckt lna_feedback RFIN RFOUT PD VCC GND

* input port
Ra1 RFIN GND {p1_ra}
Rn1 RFIN in_n {p1_r}
Ln1 in_n in_m {p1_l}
Cn1 in_m GND {p1_c}

* output port
Ra2 RFOUT GND {p2_ra}
Rn2 RFOUT out_n {p2_r}
Ln2 out_n out_m {p2_l}
Cn2 out_m GND {p2_c}

* transfer both ways
G21 RFOUT GND RFIN GND {g21}
G12 RFIN GND RFOUT GND {g12}

Rpd PD GND 1meg
Rvcc VCC GND 1meg
.ends
