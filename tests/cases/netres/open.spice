* A terminal on a piece of the net that no wire joins to its main node
.subckt pair a GND
R1 a a__t1 12
R2 a__n5 a__t2 4
X1 a__t1 a__t2 GND rppd w=1u l=2u
.ends pair
