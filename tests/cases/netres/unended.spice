* A subcircuit without .ends
.subckt pair a GND
R1 a a__t1 12
X1 a__t1 GND GND rppd w=1u l=2u
