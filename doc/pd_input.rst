PD input
========

PD is a CMOS input, driven between 0 and VCC. The block is enabled with PD low and powered down with PD
high. In the schematic with the buffer, PD drives one inverter, whose output pdb drives a
second inverter, whose output pdi drives the switches on the core and bias rails. Every switch
then sees a full-swing signal, so the block changes state where the first inverter does, close
to VCC / 2. In the current layout (commit 2ed2f55) PD still drives XMCD, XMBH and XMBD directly.
Their thresholds are low and spread widely, so the block turns off between 0.09 and 0.39 VCC
over the corners and its current moves by up to 43 % before it does (table below).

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
   * - XMIP2, XMIN2
     - sg13_hv_pmos 2u/0.45u, sg13_hv_nmos 1u/0.45u
     - pdb
     - second inverter, makes pdi (new)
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

The ``pd_threshold`` bench ramps PD from 0 to VCC in 400 us, holds it for 4 us and ramps it back
to 0 in 400 us, and records the current from VCC. The rising threshold is the first crossing of
half the current at PD = 0 on the way up, the falling threshold the first crossing on the way
down, both read by linear interpolation between time points. The flatness figure takes every time
point with PD at or below 0.3 VCC, on both ramps. The ramps have corners at exactly 0.3 VCC, so
that level is always sampled.

We use a transient because a DC sweep of PD did not converge. On the R/C netlist with the buffer
(see below), a sweep in steps of 0.003 VCC failed where the block turns back on at slow, -40 C,
and with KLU at pivot threshold 1 it failed at typical, 27 C as well. The sweep needs gmin
stepping at each switching point, where the bias core shuts down or restarts, and that is where
it fails. A transient failed at the same points whenever its steps were longer than about 10 ns
at ngspice's default reltol. At reltol 1e-4 the steps shrink by themselves at each event, and
the 4 us step limit only matters on the flat parts, where PD moves by 0.01 VCC per step. The
bench solves with KLU, integrates with Gear at trtol 1 and keeps the 1 Tohm shunt and the
nodeset of the supply bench.

A run that stops early prints no figures and an error line, and a crossing that never happens
fails its measurement, so either way the run fails. The tests in ``tests/bench_measure.test``
(``pd-*`` and ``input-*``) hold the bench to stand-ins with known thresholds, hysteresis both
ways round, a 0.4 us lag, thresholds just past 0.3 and 0.7 VCC and current steps just past 1 %.

The supply current lags PD by a few hundred nanoseconds when the block turns back on, so a
faster ramp reads the falling threshold low. At typical, 27 C, on the R/C netlist with the buffer:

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
   * - thresholds, R/C with the buffer
     - 0.4814 rising, 0.4799 falling
     - DC sweep up and down, steps 0.003 VCC: 0.4815, 0.4795
   * - thresholds, R/C of 2ed2f55
     - 0.2802 rising, 0.2783 falling
     - DC sweep up and down, steps 0.0025 VCC: 0.2790 both ways
   * - flatness, R/C of 2ed2f55
     - 0.041671
     - operating points at PD = 0 and 0.3 VCC: 0.041677
   * - flatness, R/C with the buffer (fast_devices_slow_passives, 125 C, 1.575 V)
     - 1.000158
     - operating points at PD = 0 and 0.3 VCC: 1.000158

On the current layout the block has turned off by 0.3 VCC at typical, 27 C, so the flatness
figure there is the off current over the on current, which is what the operating points give.

Results
-------

The R/C netlist of the layout with the buffer does not exist yet. Until it does, we ran the bench
on three netlists, with ngspice directly on decks composed as ``signoff`` composes them (corner
model lines, temperature, ``.param vdd``, the netlist and the bench), one thread per run:

* the R/C extraction of 2ed2f55 from ``.ci/run`` (the current layout, no buffer),
* the same extraction with the second inverter added by hand: XMIP2 and XMIN2 placed on the
  extracted pdb, VCC and GND nets with a 5 fF load on pdi, and the gates of the extracted XMCD,
  XMBH and XMBD devices moved from PD to pdi. Its wiring and parasitics of the new devices are
  guesses, so it only stands in for the real extraction,
* the schematic netlist with the buffer.

The ranges are over the temperatures and supplies of each corner. A dash marks a point where the
run failed to converge (next section).

.. list-table:: R/C of 2ed2f55 with the buffer added by hand
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner (points converged)
     - Rising
     - Falling
     - Flatness
   * - typical (9 of 9)
     - 0.4698 to 0.4964
     - 0.4683 to 0.4953
     - 1.000000 to 1.000041
   * - slow (7 of 9)
     - 0.4816 to 0.5050
     - 0.4795 to 0.5034
     - 1.000000 to 1.000007
   * - fast (9 of 9)
     - 0.4578 to 0.4876
     - 0.4570 to 0.4870
     - 1.000001 to 1.000130
   * - slow_devices_fast_passives (6 of 9)
     - 0.4815 to 0.5050
     - 0.4798 to 0.5034
     - 1.000000 to 1.000009
   * - fast_devices_slow_passives (8 of 9)
     - 0.4573 to 0.4869
     - 0.4562 to 0.4860
     - 1.000002 to 1.000158

.. list-table:: Schematic with the buffer
   :header-rows: 1
   :widths: 30 20 20 30

   * - Corner (points converged)
     - Rising
     - Falling
     - Flatness
   * - typical (9 of 9)
     - 0.4697 to 0.4963
     - 0.4682 to 0.4951
     - 1.000000 to 1.000044
   * - slow (9 of 9)
     - 0.4815 to 0.5049
     - 0.4794 to 0.5033
     - 1.000000 to 1.000011
   * - fast (9 of 9)
     - 0.4575 to 0.4875
     - 0.4566 to 0.4867
     - 1.000001 to 1.000139
   * - slow_devices_fast_passives (8 of 9)
     - 0.4814 to 0.5049
     - 0.4798 to 0.5033
     - 1.000000 to 1.000009
   * - fast_devices_slow_passives (9 of 9)
     - 0.4571 to 0.4869
     - 0.4559 to 0.4858
     - 1.000002 to 1.000167

With the buffer, the lowest thresholds are at fast_devices_slow_passives, -40 C, 1.575 V (0.457
rising, 0.456 falling) and the highest at slow, 125 C, 1.425 V (0.505 and 0.503). The hysteresis
is 0.0006 to 0.0035 VCC, and most of it is the ramp's lag (0.0015 at typical, 27 C with 400 us
ramps, 0.0006 with 1 ms ramps), so the block has no hysteresis to speak of. Up to 0.3 VCC the
current moves by at most 1.7e-4, at fast_devices_slow_passives, 125 C, 1.575 V.

.. list-table:: R/C of 2ed2f55, no buffer (44 of 45 points)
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

Every threshold and flatness row fails on the current layout, as the review found, and they stand
in ``signoff/pending`` until the layout with the buffer is extracted.

Run time and convergence
------------------------

One run takes 16 to 17 s on one core on either R/C netlist (typical, 27 C, 1.5 V, alone on the
machine), and about 2 s on the schematic. With 45 points that adds about 12.5 minutes of one core,
about 6 minutes of ``.ci/run`` on two cores, against the 15 s a run we aimed at.

The bench does not converge at every point yet:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Netlist
     - Points that failed
   * - R/C of 2ed2f55
     - typical, 125 C, 1.5 V (operating point)
   * - R/C with the buffer added by hand
     - slow, 27 C, 1.5 V; slow, 125 C, 1.575 V; slow_devices_fast_passives, -40 C, 1.5 V and
       125 C, 1.5 V; fast_devices_slow_passives, -40 C, 1.5 V (operating point); and
       slow_devices_fast_passives, -40 C, 1.425 V (time step lost where the block turns back on)
   * - schematic with the buffer
     - slow_devices_fast_passives, -40 C, 1.425 V (operating point)

The operating points fail under KLU. The default solver finds the one at slow, 27 C with the
buffer, but a whole run with it takes about 40 s, and it lost its time step at the same instant
at slow_devices_fast_passives, -40 C, 1.425 V. KLU at pivot threshold 1, which cured the
operating points of the start-up bench, made the transient stall for minutes after the block
turned off, and so did pivot threshold 0.5. Pivot threshold 0.1, more iterations (itl1 500, itl4 100), gmin 1e-10, trtol 7,
a 1 Gohm shunt, nodesets on the bias core and a 1 us step limit each failed or stalled at one of
these points or at another. This stays open in ``signoff/pending``.
