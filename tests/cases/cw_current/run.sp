* run at ff, 1.5 V, 27 C, res bcs, cap bcs, hbt bcs
.option seed=1
.temp 27.0
.param vdd=1.5
.include cells.spice
xdut RFIN RFOUT PD VCC GND lna_feedback
