Large input at RFIN
===================

A 2.4 GHz receiver must survive a strong signal at its input, and -10 dBm is the largest input a
Bluetooth Low Energy receiver has to handle. With that much at RFIN, Q1 cuts off on every negative
peak of the input. Its load RL then carries no current, and Q1's collector (c1) rises to the core
rail, which the header holds within about 25 mV of VCC. No npn13G2 may see more than 1.4 V from
collector to emitter, and at VCC = 1.5 V the core rail is 1.46 to 1.48 V, so Q1 is over the limit.

The ``cw_input`` bench drives RFIN from a 50 ohm source with -10 dBm available at 2.44 GHz, starting
from the operating point, and prints the largest collector-emitter voltage of every npn13G2 over the
first 5 ns (``vce_max``) and c1's peak (``c1_max``). Our own row ``vce_max_cw`` holds ``vce_max`` to
1.4 V at every corner and temperature. It is not met, and it stays on the pending list.

Figures
-------

``signoff sim`` of the bench on the R/C netlist of 08fb9b7, with a 10 ns window (the bench now
stops at 5 ns, which reads about 10 mV lower at slow, -40 C):

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C (V)
     - 27 C (V)
     - 125 C (V)
   * - typical
     - 1.481
     - 1.468
     - 1.436
   * - slow
     - 1.477
     - 1.463
     - 1.427
   * - fast
     - 1.482
     - 1.471
     - 1.444
   * - slow_devices_fast_passives
     - 1.479
     - 1.466
     - 1.435
   * - fast_devices_slow_passives
     - 1.482
     - 1.469
     - 1.437

In every case the largest voltage is Q1's (c1 to GND). As a second simulation, the clamp study's
own deck (5 ps steps, no clamp) gives c1's peak over 6 ns at slow, -40 C on the schematic netlist
as 1.4894 V, and the bench through ``design/sim.sh``, then with 10 ps steps over 6 ns, 1.4881 V. The tests hold the source
to -10 dBm by hand: 0.1 V peak across a matched 50 ohm input. The peak grows by about 10 mV over the next
10 ns as the core rail creeps up, and by about 35 mV over 200 ns on the schematic netlist, where
c1's average recovers from about 0.9 V towards its operating point of 1.2 V.

The same deck at lower input levels (6 ns window, R/C netlist of 08fb9b7) gives the largest input
that keeps every npn13G2 within 1.4 V:

.. list-table::
   :header-rows: 1

   * - Input (dBm)
     - fast, -40 C (V)
     - fast_devices_slow_passives, -40 C (V)
     - typical, 27 C (V)
   * - -30
     - 1.276
     - 1.287
     - 1.222
   * - -25
     - 1.335
     - 1.342
     - 1.253
   * - -20
     - 1.402
     - 1.404
     - 1.331
   * - -15
     - 1.450
     - 1.447
     - 1.402

So the block holds the limit up to about -21 dBm at -40 C and about -15 dBm at typical, 27 C, which the datasheet
states.

Clamping c1
-----------

A clamp from c1 to GND must pass nothing at the operating point (c1 at 0.95 V at 125 C up to 1.21 V
at -40 C), take about 0.6 mA when c1 nears 1.38 V so that RL drops the rest of the rail, and act
within a cycle of 2.44 GHz. We tried an npn13G2 (QK, Nx=1) from c1 to GND with its base on a
divider from c1, in the variants below, on the schematic netlist with the PD buffer and the present
RSER (``design/clamp/variants.py`` writes them, ``design/clamp/study.sh`` runs one, and its output
is quoted as it printed). The peak is c1's over 15 to 40 ns of the -10 dBm input, or over 0.6 to
1 us where the run is marked long. Without a clamp c1 peaks at 1.508 V at slow, -40 C (40 ns).

.. list-table::
   :header-rows: 1

   * - Variant
     - c1 peak, slow, -40 C (V)
     - c1 peak, 125 C (V)
     - S11 at slow, 125 C (dB)
     - S21 at slow_devices_fast_passives, 125 C (dB)
   * - none
     - 1.508
     - 1.482 (slow), 1.484 (fast)
     - -12.38
     - 13.39
   * - k3: RK 12 um, RG 22 um, CK 25 um2
     - no result (the run lost its timestep)
     - 1.255 (slow), 1.208 (fast)
     - -11.74
     - 13.02
   * - k7: RK 16 um, RG 22 um, CK 25 um2
     - 1.381
     - 1.298 (slow), 1.259 (fast)
     - -12.41
     - 13.29
   * - kf: RK 16 um, RG 22 um, CK 42 um2
     - 1.366; 1.418 long
     - 1.286 (slow), 1.245 (fast)
     - -12.41
     - 13.28
   * - v4: RK 15 um, RG 22 um, CK 30 um2
     - 1.363
     - 1.283 (slow), 1.242 (fast)
     - -12.33
     - 13.30
   * - m6: kf's divider, an accumulation PMOS of 36 um2 for CK
     - 1.365
     - 1.285 (slow), 1.241 (fast)
     - -12.40
     - 13.28
   * - p1: RK 5.2 um, RG 14.6 um, CK 42 um2 and a PTAT sink from nr
     - 1.273
     - 1.199 (slow), 1.153 (fast)
     - -10.19
     - 12.02
   * - b2: kb biased from a diode-connected npn13G2 through 8 um of rhigh, CK 42 um2
     - 1.283; 1.387 long
     - 1.357 (slow), 1.422 (fast)
     - -12.42
     - 13.30

The resistors are rhigh, 0.5 um wide, and CK is cap_cmim. Three things put the fix out of reach
within this change:

- With CK coupling c1 to QK's base at 2.44 GHz and the divider setting the base at DC, the clamp acts
  at a fixed step above c1's average. Under the input, c1's average first falls to about 0.88 V and
  then recovers over a microsecond, and the clamp level rises with it: kf reads 1.366 V over 40 ns but
  1.418 V over the last 0.4 us of a 1 us run.
- A divider whose DC ratio equals the RF one clamps at a fixed level, VBE over the ratio, which falls
  by about 1.1 mV/K. Set for 1.36 V at -40 C it sits near 1.1 V at 125 C, only 0.15 V above c1, and
  QK's standing current there loads c1 (k3: S11 at slow, 125 C loses 0.65 dB, while the mismatch row
  there has 0.04 dB to spare).
- A level that stays flat over temperature needs a PTAT term, and the only flat sum of a VBE and a
  PTAT term lies near 1.2 V, below c1's operating point at -40 C. Scaling it up takes a PTAT current
  of about 11 uA from c1 through some 140 kohm of resistor (about 300 um2 with the mirror, against
  about 230 um2 free in the floorplan), and rhigh against the rppd of the PTAT core moves the level by
  about 50 mV over the resistor corners.

A fix must therefore keep c1 below 1.4 V at its source: a core rail held near 1.3 V by a regulating
header, or a cascode on Q1. The present sizes cannot take a lower rail. With VCC lowered so that the
core rail sits near it, the schematic netlist of 08fb9b7 gives:

.. list-table::
   :header-rows: 1

   * - VCC (V)
     - S11 at slow, 125 C (dB)
     - S21 at slow, 125 C (dB)
     - S21 at slow_devices_fast_passives, 125 C (dB)
   * - 1.5
     - -12.38
     - 13.51
     - 13.39
   * - 1.425
     - -11.94
     - 13.21
     - 13.08
   * - 1.375
     - -11.49
     - 12.87
     - 12.68
   * - 1.33
     - -10.83
     - 12.33
     - 11.64

The R/C netlist reads S11 about 1.6 dB and S21 about 0.4 dB worse than the schematic at these
corners, so a rail near 1.35 V would lose the S11 row at slow, 125 C, and the mismatch row there
first. The follower's sink and RL need resizing for the lower headroom, which is a design change of
its own. The row stays on the pending list with its best figure.

Supply current under the input
------------------------------

The supply row (``supply_current``, at most 5 mA) is the current from VCC with the block enabled and
no signal, which the supply bench takes at the operating point. A -10 dBm input raises the average
current by 8 to 16 % on the R/C netlist (9 to 19 % on the schematic), and at fast, 125 C it reaches
5.044 mA, above the row's limit. The datasheet gives the current under the input beside the largest
input, from the ``cw_input_full`` bench below.

Why it rises
~~~~~~~~~~~~

Q1's collector current is exponential in its base-emitter voltage, so a swing at its base raises the
average current above the value at the same DC base voltage. Under -10 dBm Q1 conducts in pulses
near the input's positive peaks and cuts off near its negative peaks, so this rectification is
strong. The bias loop sees the extra current as a larger average drop on RL (c1 through RSF, against
vr at the foot of RR) and pulls Q1's base down through the RB3 chain, but it takes back only part
of the rise. The pair can steer no more than its tail current (PTAT, 1.3 to 2.5 uA over the corners)
into Q3's base, and from the pair's input to Q1's base the loop gains only about 1.4 (the rest of its
gain is Q1's own), so an error stays at the pair's input, and that error is the extra drop on RL.

The follower adds a second share, about half of the rise at 125 C and a quarter at -40 C. Q2
charges e2 quickly on c1's upward swings, and the sink discharges it only at its own current, so
e2's average rises by 0.21 to 0.35 V. The sg13_lv sink
keeps its gate voltage (gf moves by less than 1 mV) but sees the higher drain voltage, and its
current rises by 15 to 19 %. Q2's collector current, and so the current from the core rail, rises
with it.

The table splits the rise on the schematic netlist of a32c1b3 (the block is unchanged on this
branch). Q1's current is the average drop on RL over RL's value at the corner, Q2's the same for RC2,
both taken from lone copies of the resistors in the same deck. The pair's tail and its output (the
current of its B side less that of its A side, which the PMOS mirror turns into the current into b3x)
are the devices' own currents. Each figure is the average over 150 to 200 ns of the input, from
``sh design/cw_current/study.sh CORNER TEMP 2e-7 10p schematic default trap 1.5 reltol=1e-3``, and
the two shares add up to the supply's rise within 6 uA.

.. list-table::
   :header-rows: 1
   :widths: 22 14 13 13 10 10 18

   * - Corner, temperature
     - Supply (mA)
     - Q1 (mA)
     - Q2 (mA)
     - Pair input (mV)
     - b1 shift (mV)
     - Pair output / tail (uA)
   * - fast, 125 C
     - 4.643 to 5.065 (+9.1 %)
     - 3.071 to 3.269 (+6.4 %)
     - 1.297 to 1.526 (+17.7 %)
     - -35
     - -62
     - 0.61 / 2.46 (25 %)
   * - slow, 125 C
     - 3.702 to 4.076 (+10.1 %)
     - 2.509 to 2.699 (+7.6 %)
     - 0.976 to 1.163 (+19.1 %)
     - -37
     - -66
     - 0.50 / 1.90 (27 %)
   * - typical, 27 C
     - 3.276 to 3.755 (+14.6 %)
     - 2.102 to 2.417 (+15.0 %)
     - 0.980 to 1.151 (+17.3 %)
     - -59
     - -82
     - 0.92 / 1.76 (52 %)
   * - fast, -40 C
     - 3.015 to 3.560 (+18.1 %)
     - 1.814 to 2.214 (+22.1 %)
     - 1.025 to 1.175 (+14.6 %)
     - -69
     - -92
     - 1.17 / 1.73 (68 %)
   * - fast_devices_slow_passives, -40 C
     - 2.520 to 2.999 (+19.0 %)
     - 1.512 to 1.862 (+23.1 %)
     - 0.864 to 0.997 (+15.4 %)
     - -71
     - -97
     - 1.01 / 1.39 (72 %)
   * - slow, -40 C
     - 2.389 to 2.850 (+19.3 %)
     - 1.496 to 1.842 (+23.2 %)
     - 0.752 to 0.872 (+15.8 %)
     - -72
     - -91
     - 0.94 / 1.31 (72 %)

Three things make -40 C worse than 125 C:

- The thermal voltage is smaller, so the same swing at Q1's base rectifies more, and the loop must
  pull the base further down (92 mV at fast, -40 C against 62 mV at fast, 125 C).
- The pair's tail is PTAT, so it is smallest where the most is asked of it. At fast, -40 C the pair
  must steer 68 % of its tail to the output, where its transconductance has fallen well below its
  small-signal value, and the error at its input grows to 69 mV against 35 mV at 125 C. This is
  the loop running out of range: about 2 uA times the RB3 chain (about 90 kohm) at most.
- The error lands on RL, whose drop at the operating point is itself PTAT (0.29 V at -40 C, 0.49 V
  at 125 C), so the same error is a larger share of Q1's current.

In milliamperes the rise is largest at fast, 125 C, where Q1 and Q2 carry the most current, and in
percent it is largest at -40 C.

The cw_input_full bench
~~~~~~~~~~~~~~~~~~~~~~~

``cw_input_full`` starts the -10 dBm input at 2.44 GHz from the operating point, runs 200 ns, and
prints four figures. The run is too long for CI on the R/C netlist, so no row reads it and
``signoff run`` leaves it out. It is run by hand with
``signoff sim signoff/lna_feedback.toml cw_input_full --at temp=-40,27,125``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - ``idd_quiet_ma``
     - current from VCC at the operating point, with the source at 0 V (the supply row's figure)
   * - ``idd_cw_ma``
     - average current from VCC over 150 to 200 ns of the input, exactly 122 cycles
   * - ``idd_rise_pct``
     - ``idd_cw_ma`` over ``idd_quiet_ma``, less 1, in percent
   * - ``idd_drift_pct``
     - the average over 175 to 200 ns against that over 150 to 175 ns, less 1, in percent

A run that stops before 200 ns prints an error and no figures, because ngspice's ``meas`` would
otherwise average up to the last point it reached.

We chose the window and the step on the schematic netlist first, where a step costs about a
hundredth of what it costs on the R/C netlist. Runs of 3 us with 10 ps steps at the three worst
points show how the supply current settles after the input starts (averages in mA, from
``design/cw_current/windows.tcl`` on the runs' ``idd.txt``):

.. list-table::
   :header-rows: 1

   * - Window (ns)
     - fast, 125 C
     - fast, -40 C
     - fast_devices_slow_passives, -40 C
   * - 50 to 100
     - 5.05923
     - 3.58262
     - 3.31842
   * - 100 to 150
     - 5.06528
     - 3.55941
     - 2.99403
   * - 150 to 200
     - 5.06537
     - 3.55959
     - 2.99854
   * - 200 to 250
     - 5.06538
     - 3.55959
     - 2.99861
   * - 1000 to 3000
     - 5.06540
     - 3.55960
     - 2.99862

The current settles with a time constant of 10 to 15 ns, slowest at fast_devices_slow_passives,
-40 C, and the window from 150 to 200 ns reads the 1 to 3 us average within 0.003 % at all three.
The window must be a whole number of input cycles: 10 ns windows, 24.4 cycles each, read the same
steady current up to 1.3 % apart.

The step and the tolerance matter more than the window. At fast, 125 C the 150 to 200 ns average
reads (mA, trapezoidal rule unless marked):

.. list-table::
   :header-rows: 1

   * - Largest step
     - reltol 1e-3 (ngspice's default)
     - reltol 1e-4
     - reltol 1e-5
     - Gear, reltol 1e-3
   * - 40 ps
     - timestep too small at 1.9 ns
     -
     -
     - timestep too small at 2.1 ns
   * - 20 ps
     - 5.06916
     -
     - 5.06132
     - timestep too small at 0.24 ns
   * - 10 ps
     - 5.06537
     - 5.06500
     - 5.06145
     - 5.06857
   * - 5 ps
     - 5.06142
     - 5.06082
     - 5.06014
     - 5.06364
   * - 2.5 ps
     - 5.05429
     -
     - 5.05316
     - 5.05782
   * - 1.25 ps
     - 5.04049
     -
     -
     - 5.04701

At reltol 1e-3 and 1e-4 every step is the largest step, and at reltol 1e-5 the truncation-error
control shortens the steps where Q1 turns on (33,800 points in 200 ns at 10 ps, 42,400 at 5 ps).
From 20 to 5 ps the figures agree within 0.18 %. Below 5 ps they fall as the step shrinks, by
about 0.14 % from 5 to 2.5 ps at either tolerance, which an error made afresh at every step would
do. We did not find its source. A single npn13G2 with a similar drive
(``design/cw_current/one_npn.sp``, run beside the kit's ``.spiceinit`` with its step and reltol set
by hand) behaves the same way at the default reltol (2.3592, 2.3585, 2.3594 and 2.3640 mA from 10
to 1.25 ps) and settles at 2.3576 mA within 0.011 % from 5 to 0.625 ps at reltol 1e-5, but in the
block reltol 1e-5 does not remove the fall. At fast, -40 C the figures rise slightly as the step shrinks instead (reltol 1e-5: 3.55828,
3.55918, 3.55981 and 3.55996 mA from 20 to 2.5 ps; reltol 1e-3: 3.55625, 3.55823, 3.55959 and
3.56053 mA from 40 to 5 ps), and at fast_devices_slow_passives, -40 C they read 2.99732, 2.99854
and 2.99935 mA at 20, 10 and 5 ps.

The bench keeps ``cw_input``'s 10 ps steps, the trapezoidal rule and the default reltol. That is
the coarsest step that ran at every point we tried (20 ps lost the timestep of ``cw_input`` on an
earlier extraction). At fast, 125 C it reads 0.08 % above the runs at reltol 1e-5 with 20 and
10 ps and 0.10 % above the one with 5 ps, and it takes 20,000 steps where reltol 1e-5 takes about
34,000, each of them dearer. Gear differs from the trapezoidal rule by 0.03 to 0.06 % at the same
step, either way, and failed at 20 ps at fast, 125 C.

On the R/C netlist, at fast, 125 C, a step costs about 84 ms with the default solver and 40 ms
with KLU at reltol 1e-5, and about 26 ms with KLU at the default reltol, with the same operating
point (4.657002 mA). The bench therefore solves with KLU at pivot threshold 1, as the startup
bench does. Its operating points converged at all 16 points of the runs below, although
``cw_input``'s lost them under KLU at fast, -40 and 27 C on the extraction of 2c24426.

``idd_drift_pct`` reads -0.004 to -0.012 % at every point, on either netlist, where the 3 us runs
show the current flat to 0.003 % over those 50 ns. This is the error of the trapezoidal mean over
25 ns on ngspice's uneven time points (about 1e-4 of a steady current with a 10 % ripple in the
stand-in test), so a drift within a few hundredths of a percent says the current has settled.
``scripts/cw_current.tcl`` refuses a run whose drift exceeds 0.05 %.

Figures on the R/C netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table is ``doc/cw_current.csv``, which ``scripts/cw_current.tcl`` wrote from two runs of the
bench on the R/C netlist of 27d552e (the layout of a32c1b3, which each ``signoff sim`` extracted
afresh), both under ``taskset -c 6,7``:

.. code-block:: sh

   signoff sim signoff/lna_feedback.toml cw_input_full --at temp=-40,27,125 -j 2 --out build/cw_full
   signoff sim signoff/lna_feedback.toml cw_input_full --corner fast --at temp=125 --at vdd=1.575 \
       -j 1 --out build/cw_full_hv
   tclsh scripts/cw_current.tcl doc/cw_current.csv 27d552e \
       build/cw_full "signoff sim ... --out build/cw_full" build/cw_full_hv "signoff sim ... --out build/cw_full_hv"

The schematic column is the same bench on the schematic netlist of the same commit
(``signoff sim signoff/lna_feedback.toml cw_input_full --schematic --at temp=-40,27,125 -j 1``).
The last column is ngspice's analysis time of each R/C run, which matched its wall time. The 15 runs
at 1.5 V took 62 minutes on the two cores. The first five (typical, and slow at -40 C) shared the
cores with the schematic run and took 1.25 to 1.5 times as long as the others.

.. list-table::
   :header-rows: 1
   :widths: 26 10 8 12 12 9 11 12

   * - Corner
     - Temperature (C)
     - VCC (V)
     - No signal (mA)
     - -10 dBm CW (mA)
     - Rise (%)
     - Schematic rise (%)
     - Run (min)
   * - typical
     - -40
     - 1.5
     - 2.687
     - 3.094
     - 15.2
     - 18.7
     - 11.4
   * - typical
     - 27
     - 1.5
     - 3.292
     - 3.703
     - 12.5
     - 14.6
     - 9.1
   * - typical
     - 125
     - 1.5
     - 4.149
     - 4.515
     - 8.8
     - 9.6
     - 9.7
   * - slow
     - -40
     - 1.5
     - 2.401
     - 2.782
     - 15.9
     - 19.3
     - 11.4
   * - slow
     - 27
     - 1.5
     - 2.945
     - 3.324
     - 12.9
     - 14.9
     - 7.3
   * - slow
     - 125
     - 1.5
     - 3.712
     - 4.060
     - 9.4
     - 10.1
     - 6.9
   * - fast
     - -40
     - 1.5
     - 3.027
     - 3.465
     - 14.5
     - 18.1
     - 8.3
   * - fast
     - 27
     - 1.5
     - 3.700
     - 4.144
     - 12.0
     - 14.1
     - 6.9
   * - fast
     - 125
     - 1.5
     - 4.657
     - 5.044
     - 8.3
     - 9.1
     - 6.4
   * - fast
     - 125
     - 1.575
     - 4.771
     - 5.173
     - 8.4
     - -
     - 7.1
   * - slow_devices_fast_passives
     - -40
     - 1.5
     - 2.873
     - 3.307
     - 15.1
     - 18.2
     - 7.2
   * - slow_devices_fast_passives
     - 27
     - 1.5
     - 3.519
     - 3.955
     - 12.4
     - 14.2
     - 6.5
   * - slow_devices_fast_passives
     - 125
     - 1.5
     - 4.424
     - 4.808
     - 8.7
     - 9.3
     - 6.7
   * - fast_devices_slow_passives
     - -40
     - 1.5
     - 2.532
     - 2.916
     - 15.2
     - 19.0
     - 7.9
   * - fast_devices_slow_passives
     - 27
     - 1.5
     - 3.095
     - 3.485
     - 12.6
     - 14.9
     - 6.4
   * - fast_devices_slow_passives
     - 125
     - 1.5
     - 3.902
     - 4.249
     - 8.9
     - 9.8
     - 6.4

At fast, 125 C the current under the input is 5.044 mA, 44 uA above the supply row's 5 mA limit,
and at 1.575 V it is 5.173 mA, while the currents with no signal (4.657 and 4.771 mA) meet the row.
The rise is 8.3 to 9.4 % at 125 C, 12.0 to 12.9 % at 27 C and 14.5 to 15.9 % at -40 C. Every
``idd_drift_pct`` lies between -0.012 and +0.008 %. The currents with no signal equal the supply
row's figures of the ``signoff run`` of 12cbf75 (its own extraction) within 4e-8 at all 15 points.

The R/C netlist rises by 0.80 to 0.94 times as much as the schematic, least at -40 C. Its current
with no signal is 0.1 to 0.5 % higher and its current under the input 0.4 to 2.8 % lower. We did
not look into which of the extracted wires make the difference.

As a second simulation on the R/C netlist, the study deck ran fast, 125 C for 300 ns with 5 ps
steps at reltol 1e-4 (``sh design/cw_current/study.sh fast 125 3e-7 5p rc klu trap 1.5
reltol=1e-4``, on ``signoff extract``'s netlist of the same layout, 60,000 steps in 24 minutes). It
reads the same 4.657002 mA with no signal, 5.03974 mA over 150 to 200 ns and 5.03977 mA over 250
to 300 ns, so the window is settled, and the bench's 5.044 mA is 0.09 % higher, as the schematic's
10 ps runs are against 5 ps. The rise reads 8.22 % against the bench's 8.31 %.
