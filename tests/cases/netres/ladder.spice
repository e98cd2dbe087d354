* Resistor ladder with a bridge, for the hand values in tests/netres.test
.subckt ladder a GND
R1 a a__n1 10
R2 a__n1 a__n2 20
R3 a__n1 a__n2 20
R4 a__n2 a__t1 5
R5 a__n1 a__t2 30
R6 a__n2 a__t2 30
R7 GND GND__t0 7
Rfloat0 a__n2 0 1e15
C1 a__n1 GND 1f
X1 a__t1 a__t2 GND__t0 rppd w=1u l=2u
X2 GND a GND GND__t0 sg13_lv_nmos w=1u
+ l=0.13u
.ends ladder
