v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=RFIN dir=inout sim_pinnumber=1}
B 5 97.5 -22.5 102.5 -17.5 {name=RFOUT dir=out sim_pinnumber=2}
B 5 -102.5 17.5 -97.5 22.5 {name=PD dir=inout sim_pinnumber=3}
B 5 -2.5 -82.5 2.5 -77.5 {name=VCC dir=inout sim_pinnumber=4}
B 5 -2.5 77.5 2.5 82.5 {name=GND dir=inout sim_pinnumber=5}
T {@symname} -52.5 -6.25 0 0 0.3 0.3 {}
T {@name} 85 -82.5 0 0 0.2 0.2 {}
T {RFIN} -75 -26.25 0 0 0.2 0.2 {}
T {PD} -75 13.75 0 0 0.2 0.2 {}
T {RFOUT} 75 -26.25 0 1 0.2 0.2 {}
T {VCC} 5 -56.25 0 0 0.2 0.2 {}
T {GND} 5 43.75 0 0 0.2 0.2 {}
