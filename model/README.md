# lna_feedback behavioural model

`lna_feedback.va` is a small-signal Verilog-A model of the block for system simulation. It has the
block's ports (RFIN, RFOUT, PD, VCC, GND) and compiles with OpenVAF: `make model` writes
`build/model/lna_feedback.osdi`, which ngspice loads with an `osdi` line in `.spiceinit`.

## What it covers

With PD below VCC/2 the block is enabled. The input is the coupling capacitor CIN into a resistor and
a capacitor to GND, and the output is a resistor and a capacitor behind COUT, so neither port passes DC.
The forward path is a transconductance with one pole, and a reverse transconductance gives S12. Both
networks are fitted with the feedback in place, so S11 and S22 come out right only when both paths
are there. The noise is a series voltage source at the input with the thermal noise of `rnoise` at the
circuit temperature, which gives the same NF whatever the source impedance. Its NF follows the
schematic's temperature trend (1.70 and 2.59 dB at -40 and 125 C against 1.68 and 2.65 dB). VCC draws
`idd` with a linear temperature coefficient.

With PD high the forward path falls to the reverse one, so S21 equals S12 (about -27 dB), and VCC
draws `idd_pd`. The input and output networks stay as they are when enabled.

## What it does not cover

- No large-signal behaviour: no compression, no intercept and no limit on the output swing.
- No start-up or PD transient; the supply current follows PD at once, and it does not depend on VCC.
- No corner or mismatch dependence. Only the supply current and the noise change with temperature;
  the S-parameters are those of 27 C at every temperature.
- The fit holds in the band. Out of band it drifts: at 1 GHz S11 is 2.1 dB low, and at 5 GHz S11 is
  4.5 dB high and S22 2.2 dB low. S21 stays within 0.2 dB at 1 and 5 GHz.
- In power-down the schematic leaks more than the model: its S21 is -15.7 dB, its S11 -2.0 dB and its
  S22 -1.7 dB, against -27, -7 and -15 dB for the model.
- The power-down current is the schematic's at 27 C only, while the schematic's changes by six decades
  from -40 to 125 C.

## The fit

The defaults come from the schematic netlist at the typical corner, with the kit's typical models:

```
make netlist
sh model/fit.sh > build/model/fit.txt
/opt/eda/bin/python3 model/fit.py < build/model/fit.txt
```

`fit.sh` runs the sparam, noise and supply benches at 27 C, the supply bench at -40 and 125 C, and the
complex S-parameters at 1, 2.44 and 5 GHz. `fit.py` takes the coupling capacitors from the cap_cmim
sizes (1.5 fF/um2), matches S11, S22 and the sizes of S21 and S12 at 2.44 GHz exactly, and picks the
pole that best fits S21 at 1 and 5 GHz. The schematic figures used were:

| Figure | Value |
|---|---|
| S11, S21, S12, S22 at 2.44 GHz | -14.32, 14.71, -28.71, -11.66 dB |
| S21 at 1 and 5 GHz | 14.95 and 12.84 dB |
| nf_max_db at 27 C | 2.084 dB |
| idd_ma at -40, 27 and 125 C | 2.666, 3.255, 4.070 mA |
| idd_pd_ua at 27 C | 8.97e-5 uA |

The model then reads, against the schematic, s11_max_db -14.17 (-14.26), s21_db 14.71 (14.71),
s12_max_db -28.70 (-28.70), s22_max_db -11.59 (-11.60), nf_max_db 2.085 (2.084), idd_ma 3.255 (3.255)
and idd_pd_ua 8.965e-5 (8.965e-5). The supply current is 0.8 % high at -40 C and 0.4 % high at 125 C.
`tests/model.test` runs the project benches on both and holds these within their limits.
