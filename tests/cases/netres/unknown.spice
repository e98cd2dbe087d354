* A device whose terminals are not known
.subckt pair a GND
R1 a a__t1 12
Xodd a__t1 GND mystery_device w=1u
.ends pair
