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

Two commands set up a fresh machine (the apt packages that are missing) and run the work:

```
bash scripts/setup.sh && make signoff    # netlists, layout and layout rule from source, then signoff run signoff/lna_feedback.toml
bash scripts/setup.sh && make test       # the tcltest suites (after make netlist, which make signoff runs)
```

`.ci/run` does both on every landing, with an empty HOME, and prints `signoff/pending` at the end.
The tests run on one core beside signoff's first steps. On two cores it took 21 min 39 s for a clean
clone of 0cba973 (`../shared` beside it, `CI=true HOME=<empty folder> taskset -c 0,1 bash .ci/run`),
while a second clean clone ran the same command under `taskset -c 2,3` and took 21 min 25 s. The
startup bench's 16 runs are the largest part, then the pd_threshold bench's 45 runs and the
operating points at 125 C, where every bench steps gmin (below). Both runs ended SIGNOFF FAIL, each
because one operating point at 125 C did not converge (s21_mismatch_sdfp_hot, sample 22, and
supply_current_mismatch_fast_hot, sample 27). Of four clean-clone runs of 0cba973 one passed. The
extraction numbers its nodes differently from run to run, and whether the 125 C operating points
converge depends on that numbering; this is an open fault of the benches.

## lna_feedback

| Port | Direction | Function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, AC-coupled |
| RFOUT | out | RF output, 50 ohm, AC-coupled |
| PD | in | power-down, active high, 0 or VCC |
| VCC | supply | 1.5 V |
| GND | supply | ground and substrate |

Q1 (three npn13G2 with Nx=10) is a common-emitter stage with the load RL. Q2 is an emitter follower
whose output feeds the input back through RF and CF, which sets both the gain and the 50 ohm input.
The follower is sunk by an sg13_lv_nmos mirror of 20 to 1 with a dummy at each end. Q1 is biased from Q3
through RB, with 30 RB in Q3's own base so that base currents do not shift the ratio. Q3's reference
comes from a self-biased delta-VBE core across an rppd resistor like RL, so the collector current
tracks RL and rises with temperature. A bias loop then holds Q1's drop on RL to a copy of that
reference on a matched rppd chain, by steering a small current into Q3's base, because the kit's
mismatch model gives each npn13G2 its own 10 % area error whatever its Nx, and Q3 against Q1 alone
spread by about 11 % (`doc/bias_mismatch.rst`).

The follower drives RFOUT through RSER and COUT, and RSER (l = 0.75 um) makes up the output's 50 ohm.
The specification has no S22 row, so our own row `s22_band` holds S22 at most -10 dB over the band;
on the R/C netlist of 08fb9b7 it is -10.81 dB at worst (fast, -40 C, Zout 28.8 - j7.8 ohm), for about
0.2 dB of S21 (Output match of lna_feedback, in `doc/`). Below the specified range, from 1 to
100 MHz, mu and mu' dip just below 1 between about 30 and 60 MHz at 7 of the 15 corner and
temperature points (least mu 0.99935 and mu' 0.99410, both at slow_devices_fast_passives, -40 C,
`.ci/run` of b472b20). No row judges that range, and the datasheet gives it.

The core rail (RL and the follower's collector) is fed through an sg13_hv_pmos header. The header is
released only when a sense transistor (QS) sees Q1's base at its bias, and its gate then falls through
a resistor, which gives a soft start of a few hundred ns. In a partial VCC dip, to about 0.5 V where
no sg13_hv PMOS conducts, a 300 kohm resistor raises the enable's complement and an nmos lifts the
header's gate towards VCC, so the header is off when VCC comes back. PD turns the bias and the header off and
pulls the core rail to GND, so no npn13G2 sees more than 1.4 V across it in power-down or on the way
in and out of it. Every switch that sees the full supply is an sg13_hv device.

PD drives the block through two sg13_hv inverters, so the block switches near VCC/2 and takes CMOS
levels. A large input is the block's weak point: with more than about -21 dBm at RFIN at -40 C
(about -15 dBm at typical, 27 C), Q1 cuts off on the input's negative peaks, its collector rises towards the core
rail, and Q1's VCE passes 1.4 V. At -10 dBm, the largest input a Bluetooth Low Energy receiver must
survive, it reaches 1.48 V (`doc/cw_input.rst`); the row is open. The same input raises the
supply current, because Q1's base-emitter junction rectifies it and the follower's sink draws more:
at fast, 125 C from 4.657 to 5.044 mA at 1.5 V and to 5.173 mA at 1.575 V, above the 5 mA of the
supply row, which judges the current without signal. The bench `cw_input_full` (200 ns from the
operating point, every corner at -40, 27 and 125 C) measures it outside CI, and
`scripts/cw_current.tcl` writes its table `doc/cw_current.csv`, which the datasheet reads.

`design/lna_feedback.spice` is the circuit as drawn by hand. `xschem/generate.tcl` types out the
schematic `xschem/lna_feedback.sch` from it, and `make netlist` writes the netlists that the layout
and `signoff` read. The testbench bodies are `xschem/benches/*.cir`. For design work,
`sh design/sim.sh BENCH CORNER TEMP` runs one bench on the schematic netlist and
`sh design/corners.sh BENCH` runs all five corners at -40, 27 and 125 C.

The layout is built by `layout/build.sh` from the kit's Magic technology (see `layout/README.md`).
Every net that carries RF or supply current is drawn with via arrays and wide tracks, because the
block is signed off with R/C extraction and one via cut is 9 to 20 ohm.
Our own layout rule, `make layout-rule` (`layout/rules.py`), checks that the substrate guard ring is
one closed loop around every device and that the sink mirror is a common-centroid row with a dummy at
each end. `make kit-rules` (`layout/kit_rules.py`) measures two of the kit's rules in a script of our
own: LU.b (every N+ area outside a well within 20 um of a contacted substrate tie) and the space beside
wide lines on Metal1 to Metal5 and TopMetal2. The kit's DRC and LVS are run by `signoff`. The build also writes the block's LEF
(`build/layout/lna_feedback.lef`), with the port directions and uses, which `signoff` checks.

## Sign-off

`signoff/lna_feedback.toml` includes the project's copy of the locked limits
(`signoff/lna_feedback.limits.toml`, copied from the lock by `rsync`) and adds the benches, the cell,
our own binding rows and the planted faults. The cell is extracted with wire resistance
(`parasitics = "rc"`), and every row is judged on that netlist. Our own rows are:

| Row | Figure | Limit |
|---|---|---|
| power_down_current | supply.idd_pd_ua | at most 1 uA |
| settling_time | startup.settle_us | at most 1 us to 1 % of the operating-point current |
| settled_current | startup.settled_ratio_min | at least 0.95 of the operating-point current |
| lv_voltage, lv_voltage_startup | supply.lv_vmax, startup.lv_vmax | at most 1.32 V across any sg13_lv device |
| mirror_ratio | mirror.mirror_ratio | IC1 / (30 Iref) from 0.9 to 1.1 |
| supply_current_mismatch_fast_hot | supply.idd_ma, 30 seeds at fast, 125 C | at most 5 mA |
| s11_mismatch_slow_hot | sparam.s11_max_db, 30 seeds at slow, 125 C | at most -10 dB |
| s21_mismatch_sdfp_hot, nf_mismatch_sdfp_hot | sparam.s21_db, noise.nf_max_db, 30 seeds at slow_devices_fast_passives, 125 C | at least 12 dB, at most 3.5 dB |
| stability_sweep_start, stability_sweep_end | stability.f_first_ghz, f_last_ghz | 0.1 and 50 GHz |
| vce_max_high_supply | startup.vce_max at slow, 125 C, VCC 1.575 V (see `doc/crossings.rst`) | at most 1.4 V |
| vce_max_cw | cw_input.vce_max, -10 dBm CW at 2.44 GHz | at most 1.4 V |
| s22_band | sparam.s22_max_db | at most -10 dB |

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`.

The startup bench that `signoff run` uses is a short form that fits CI at every corner: each case
ends 1.5 us after its event, the 10 ms ramp is replaced by a 100 us ramp, still slow against every
settling time of the block, and the PD pulses and VCC dips follow the 10 ns power-up in one
transient, each in a window of its own. The full form, with runs of 5 to 20 us and the 10 ms ramp
itself, is the bench `startup_full`, which takes about 6.3 minutes a run on the R/C netlist against
about 1.5 minutes for the short form, so its 15 runs alone would take about 48 minutes on two cores.
It is run outside CI with `signoff sim signoff/lna_feedback.toml startup_full --at temp=-40,27,125`
(without `--at` each corner runs only at its own temperature), and `doc/startup.rst` records its last
run.

The linearity bench measures IIP3 from two tones of -45 dBm at 2.40 and 2.48 GHz and the input
1 dB compression point from one tone at 2.44 GHz (`doc/linearity.rst`); the stretch row iip3 is out
of reach under the 5 mA supply limit. The bench steps its single tone every 2.05 ns, before the shift
of Q1's bias under a large tone has settled, so its compression point reads 0.25 to 0.33 dB high.
`design/linearity/settled.tcl` holds each level for 200 ns outside CI, and the datasheet gives the
settled figure from `design/linearity/settled.csv` beside the bench's.

Most of the time of a sign-off run goes into operating points and transients on the R/C netlist, so
the benches are set up for them as follows.

- The sparam, noise, stability, supply, mirror and cw_input benches give ngspice the named nets'
  operating point at -40 C (typical, R/C netlist of 2c24426) as their start. From there Newton
  converges in 13 to 16 iterations at -40 and 27 C at every corner, where a cold search needs some
  650 iterations of gmin stepping. The linearity bench starts from the 27 C or the -40 C values,
  pd_threshold from the power-down state.
- Above about 62 C no start helps. The kit's npn13G2 is ngspice's built-in VBIC model (level 9 in
  the kit's HBT library), and even a single npn13G2 fails its first Newton solve there; the
  message "The temperature limiting function received NaN" comes from that model's self-heating
  limiter. At 125 C the benches therefore skip that attempt and let gmin fall by 2 a step, and
  they leave their starting values out (the startup bench only for its enabled operating point).
  From the -40 or 27 C values the gmin steps met singular matrices at about one operating point
  in 65 at 125 C on each of the three extractions we ran after XRENB and XMHN came in, and without
  them all 306 operating points at 125 C on two of those extractions converged.
- Every bench except noise solves with KLU, which takes a Newton iteration on the R/C netlist in
  about a fifth of the time of the default solver. ngspice's noise analysis refuses KLU.
- Whether gmin stepping under KLU meets a singular matrix at a thermal node depends on the pivot
  threshold, the extraction and the sample. At pivrel 1 it never did in 570 operating points at
  125 C on eight extractions, so the benches use 1 at 125 C and 0.01 elsewhere, where a transient
  runs about twice as fast. The startup bench starts every transient from VCC = 0, whose operating
  point converges at 0.01 at every temperature.
- The startup and linearity benches set their starting values through parameters, because the
  startup bench switches them between the enabled state, the power-down state and zero. ngspice
  refuses a parameter's value on a net that the layout leaves unnamed, so those two benches stop
  with an error on such a layout. The other benches give their starts as numbers, which only draw
  a warning there. Every bench holds its `.nodeset` in an `.if` block on the parameter `nodesets`,
  which the control block sets to 0 at 125 C before a reset.

`bin/pauro netres NETLIST` reports the wire resistance from each net's main node to every device
terminal of an R/C netlist, such as `build/extracted/lna_feedback.spice` from `signoff extract`
(see `layout/README.md`).

`make model` compiles the Verilog-A behavioural model `model/lna_feedback.va` with OpenVAF; it is
fitted to the schematic at typical, 27 C, and `tests/model.test` compares it with the schematic on
the sparam, noise and supply benches (see `model/README.md` for what it leaves out).

After a sign-off run, `tclsh scripts/datasheet.tcl` writes `doc/lna_feedback_datasheet.md` from the
run's values, naming the commit it was run on. The output impedance table and the stability below
0.1 GHz come from the same run's sparam and stability logs, because signoff writes only the figures
that rows use into its values. The note Output match of lna_feedback, in `doc/`, gives the output
impedance, the cost of a 50 ohm output and the stability below 0.1 GHz, with the runs that made
them. `doc/settling.rst` explains the settling time,
`doc/bias_mismatch.rst` the bias loop and its spread under mismatch, `doc/crossings.rst` the runs at
the supply and corner crossings, and `doc/design_review.rst` keeps the review of the plan.
