* A wire resistor between two nets
.subckt pair a b GND
R1 a b__t1 12
X1 b__t1 GND GND rppd w=1u l=2u
.ends pair
