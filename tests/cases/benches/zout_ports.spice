* Notch networks at each port and a 1 nS reverse path, so RFOUT sees its own port to within 1e-7
.subckt lna_feedback RFIN RFOUT PD VCC GND

* input port
Rb1 RFIN in_a {p1_rb}
Ra1 in_a GND {p1_ra}
Rn11 in_a in_n1 {p1_r1}
Ln11 in_n1 in_m1 {p1_l1}
Cn11 in_m1 GND {p1_c1}
Rn12 in_a in_n2 {p1_r2}
Ln12 in_n2 in_m2 {p1_l2}
Cn12 in_m2 GND {p1_c2}

* output port
Rb2 RFOUT out_a {p2_rb}
Ra2 out_a GND {p2_ra}
Rn21 out_a out_n1 {p2_r1}
Ln21 out_n1 out_m1 {p2_l1}
Cn21 out_m1 GND {p2_c1}
Rn22 out_a out_n2 {p2_r2}
Ln22 out_n2 out_m2 {p2_l2}
Cn22 out_m2 GND {p2_c2}

* forward gain, and a reverse path small enough to leave the output port alone
G21 RFOUT GND RFIN GND 0.02
G12 RFIN GND RFOUT GND 1e-9

Rpd PD GND 1meg
Rvcc VCC GND 1meg
.ends
