* Two terminals of unequal resistance, the larger listed first
.subckt pair a GND
R1 a a__t1 12
R2 a a__t2 3
Xbig a__t1 GND GND rppd w=1u l=2u
Xsmall a__t2 GND GND rppd w=1u l=2u
.ends pair
