* A wire resistor whose value is not a number
.subckt pair a GND
R1 a a__t1 12
R2 a a__t2 3O
Xbig a__t1 GND GND rppd w=1u l=2u
Xsmall a__t2 GND GND rppd w=1u l=2u
.ends pair
