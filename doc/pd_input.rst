PD input
========

PD is a CMOS input, driven between 0 and VCC. The block is enabled with PD low and powered down with PD
high. PD drives one inverter, whose output pdb drives a second inverter, whose output pdi drives the
switches on the core and bias rails. Every switch then sees a full-swing signal, so the block
changes state where the first inverter does, close to VCC / 2. Before the second inverter (up to
2ed2f55) PD drove XMCD, XMBH and XMBD directly. Their thresholds were low and spread widely, so the
block turned off between 0.09 and 0.39 VCC over the corners and its current moved by up to 43 %
before it did (last table below).

.. list-table::
   :header-rows: 1
   :widths: 14 30 28 28

   * - Device
     - Size
     - Gate
     - Role
   * - XMIP, XMIN
     - sg13_hv_pmos 2u/0.45u, sg13_hv_nmos 1u/0.45u
     - PD
     - first inverter, makes pdb
   * - XMIPB, XMINB
     - sg13_hv_pmos 2u/0.45u, sg13_hv_nmos 1u/0.45u
     - pdb
     - second inverter, makes pdi
   * - XMHP
     - sg13_hv_pmos 20u/0.45u
     - pdb
     - pulls the header gate hg to VCC, so XMH turns off
   * - XMCD
     - sg13_hv_nmos 20u/0.45u
     - pdi (was PD)
     - pulls the core rail vcore to GND
   * - XMBH, XMBD
     - sg13_hv_pmos 20u/0.45u, sg13_hv_nmos 1u/0.45u
     - pdi (was PD)
     - switch the bias rail vbias between VCC and GND

Requirements
------------

These are our own binding rows, at every corner, at -40, 27 and 125 C, and at VCC 1.425, 1.5 and
1.575 V (45 points).

.. list-table::
   :header-rows: 1
   :widths: 34 38 28

   * - Rows
     - Figure
     - Limits
   * - ``pd_threshold_rise``, ``_low_supply``, ``_high_supply``
     - PD over VCC where the supply current falls through half its value at PD = 0, PD rising
     - 0.3 to 0.7
   * - ``pd_threshold_fall``, ``_low_supply``, ``_high_supply``
     - PD over VCC where the supply current rises back through half that value, PD falling
     - 0.3 to 0.7
   * - ``pd_current_flat``, ``_low_supply``, ``_high_supply``
     - supply current over its value at PD = 0, the ratio farthest from 1 for PD up to 0.3 VCC
     - 0.99 to 1.01

Both thresholds are reported, so hysteresis shows as their difference.

Method
------

The ``pd_threshold`` bench starts in power-down, with PD at VCC. It ramps PD down to 0 in 400 us,
holds it for 4 us and ramps it back to VCC in 400 us, and records the current from VCC. The enabled
current is the one at the end of the hold. The falling threshold is the first crossing of half that
current on the way down, and the rising threshold the crossing on the way up, both read by linear
interpolation between time points. The flatness figure takes every time point with PD at or below
0.3 VCC, on both ramps. The ramps have corners at exactly 0.3 VCC, so that level is always sampled.

We use a transient because a DC sweep of PD did not converge. On an R/C netlist with the buffer, a
sweep in steps of 0.003 VCC failed where the block turns back on at slow, -40 C, and with KLU at
pivot threshold 1 it failed at typical, 27 C as well. The sweep needs gmin stepping at each
switching point, where the bias core shuts down or restarts. A transient failed at the same points
whenever its steps were longer than about 10 ns at ngspice's default reltol (on the extraction of
08fb9b7 it lost its time step at the turn-on at every point tried). At reltol 1e-4 the steps shrink
by themselves at each event, and the 4 us step limit only matters on the flat parts, where PD moves
by 0.01 VCC per step. The bench solves with KLU and integrates with Gear at trtol 1, with the 1 Tohm
shunt of the other benches.

The run starts in power-down because under KLU the enabled operating point failed its gmin
stepping at slow_devices_fast_passives, 125 C, 1.5 V on the extraction of 08fb9b7 (and at other
points on earlier netlists). In power-down every device is off, that operating point converged at
all 45 points, and the block comes up through its own start-up, as in the startup bench's PD
release.

A run that stops early prints no figures and an error line, and a crossing that never happens
fails its measurement, so either way the run fails. The tests in ``tests/bench_measure.test``
(``pd-*`` and ``input-*``) hold the bench to stand-ins with known thresholds, hysteresis both
ways round, a 0.4 us lag, thresholds just past 0.3 and 0.7 VCC and current steps just past 1 %.

The supply current lags PD by a few hundred nanoseconds when the block turns back on, so a
faster ramp reads the falling threshold low. At typical, 27 C, on the R/C netlist of 2ed2f55 with
the second inverter added to the extracted netlist by hand (its wiring guessed, 5 fF on pdi), and
with the ramps then run up first and down second:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Ramp time
     - Rising threshold
     - Falling threshold
   * - 100 us
     - 0.4820
     - 0.4771
   * - 400 us (the bench)
     - 0.4814
     - 0.4799
   * - 1 ms
     - 0.4811
     - 0.4805

The 400 us ramp is within 0.0006 VCC (1 mV) of the 1 ms ramp, well inside the 5 mV we allow.

Cross-checks
------------

Each figure was compared once with a second simulation, at typical, 27 C, VCC 1.5 V:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure and netlist
     - Bench
     - Second simulation
   * - thresholds, R/C of 2ed2f55 with the buffer added by hand
     - 0.4814 rising, 0.4799 falling
     - DC sweep up and down, steps 0.003 VCC: 0.4815, 0.4795
   * - thresholds, R/C of 2ed2f55
     - 0.2802 rising, 0.2783 falling
     - DC sweep up and down, steps 0.0025 VCC: 0.2790 both ways
   * - flatness, R/C of 2ed2f55
     - 0.041671
     - operating points at PD = 0 and 0.3 VCC: 0.041677
   * - flatness, R/C of 2ed2f55 with the buffer added by hand (fast_devices_slow_passives, 125 C, 1.575 V)
     - 1.000158
     - operating points at PD = 0 and 0.3 VCC: 1.000158

Without the buffer the block had turned off by 0.3 VCC at typical, 27 C, so the flatness figure
there was the off current over the on current, which is what the operating points give. On the
extraction of 08fb9b7 the bench, starting from power-down, read 0.4810 rising and 0.4795 falling
at typical, 27 C, 1.5 V.

Results
-------

The bench was run at all 45 points on the R/C netlist that ``signoff sim`` extracted for 08fb9b7,
with ngspice directly on decks composed as ``signoff`` composes them (corner model lines,
temperature, ``.param vdd``, the netlist and the bench), one thread per run. Every point converged.
The ranges are over the temperatures and supplies of each corner.

.. list-table:: R/C of 08fb9b7, 45 of 45 points
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Rising
     - Falling
     - Flatness
   * - typical
     - 0.4695 to 0.4958
     - 0.4680 to 0.4948
     - 1.000000 to 1.000040
   * - slow
     - 0.4816 to 0.5046
     - 0.4789 to 0.5029
     - 1.000000 to 1.000011
   * - fast
     - 0.4574 to 0.4870
     - 0.4566 to 0.4862
     - 1.000001 to 1.000129
   * - slow_devices_fast_passives
     - 0.4815 to 0.5043
     - 0.4792 to 0.5029
     - 1.000000 to 1.000009
   * - fast_devices_slow_passives
     - 0.4570 to 0.4864
     - 0.4559 to 0.4854
     - 1.000001 to 1.000155

The lowest thresholds are at fast_devices_slow_passives, -40 C, 1.575 V (0.457 rising, 0.456
falling) and the highest at slow, 125 C, 1.425 V (0.505 and 0.503). The hysteresis is 0.0006 to
0.0047 VCC, and most of it is the ramp's lag, so the block has no hysteresis to speak of. Up to 0.3
VCC the current moves by at most 1.6e-4, at fast_devices_slow_passives, 125 C, 1.575 V. The
schematic with the buffer gave 0.4571 to 0.5049 rising and 0.4559 to 0.5033 falling over the same
points.

Before the second inverter, the R/C netlist of 2ed2f55 gave these (44 of 45 points, the enabled
operating point at typical, 125 C, 1.5 V failing under KLU):

.. list-table:: R/C of 2ed2f55, no buffer
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner
     - Rising
     - Falling
     - Flatness
   * - typical
     - 0.2001 to 0.3357
     - 0.1981 to 0.3325
     - 0.0332 to 1.4295
   * - slow
     - 0.1769 to 0.3026
     - 0.1737 to 0.2988
     - 0.0251 to 0.0465
   * - fast
     - 0.2183 to 0.3631
     - 0.2170 to 0.3624
     - 0.0388 to 1.3030
   * - slow_devices_fast_passives
     - 0.0908 to 0.2661
     - 0.0871 to 0.2644
     - 0.0209 to 0.0367
   * - fast_devices_slow_passives
     - 0.2780 to 0.3900
     - 0.2771 to 0.3885
     - 0.0499 to 1.1181

Run time
--------

One run takes 12 to 21 s on one core on the R/C netlist (45 runs seven at a time on an eight-core
machine), and about 2 s on the schematic. Ramps of 100 us in place of 400 us saved only 10 %,
because the switching events set the step count.
