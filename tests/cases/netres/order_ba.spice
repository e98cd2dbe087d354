* Two terminals of unequal resistance, the smaller listed first
.subckt pair a GND
R2 a a__t2 3
R1 a a__t1 12
Xsmall a__t2 GND GND rppd w=1u l=2u
Xbig a__t1 GND GND rppd w=1u l=2u
.ends pair
