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
