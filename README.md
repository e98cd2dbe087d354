# Pauro

Pauro sizes SG13G2 low-noise front ends from device tables and proves each sizing on a real block, which is
drawn, extracted and signed off. It is written in Tcl. The first block is `lna_feedback`, a resistive
shunt-feedback npn13G2 LNA for 2.4 GHz with a 1.5 V supply and no inductors.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | benches and device sweeps |
| xschem | schematics, symbols and testbenches |
| Magic | layout and extraction |
| KLayout | the kit's DRC and LVS decks and the npn13G2 cells |
| OpenVAF | the Verilog-A model |
| tclsh 8.6 with tcllib | Pauro itself and its tests (tcltest) |
| `signoff` | the project's sign-off command |

The PDK is IHP SG13G2 under `$PDK_ROOT` (default `/opt/pdk`). Every script sets `PDK=ihp-sg13g2` itself,
because the shell default on our machines points at another kit.

A block counts as signed off only when the last line of `signoff run` is `SIGNOFF PASS`. Rows of the
specification that are not met yet are listed in `signoff/pending`, which CI prints on every run.

## Getting started

`.ci/run` sets up a fresh machine (the apt and pip packages that are missing) and then runs the whole
check. After that, two commands do the work:

```
make signoff    # builds every netlist and layout from source, then runs signoff run signoff/lna_feedback.toml
make test       # the tcltest suites
```
