* small block for the netlist comparison

.subckt lna_feedback RFIN RFOUT PD VCC GND
* gain device and its load
XQ1 c1 b1 GND GND npn13G2 Nx=10
XRL VCC c1 GND rppd w=4u l=2.41u m=1 b=0
XMH c1 PD VCC VCC sg13_hv_pmos w=2000u l=0.45u
+ ng=100 m=1
XCIN b1 RFIN cap_cmim w=66.08u l=66.08u m=1 $ input coupling
XCOUT RFOUT c1 cap_cmim w=63.245u l=63.245u m=1
.ends lna_feedback
.end
