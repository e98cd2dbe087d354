Output match of lna_feedback
============================

RFOUT is driven by Q2, the emitter follower, through RSER (rppd, w = 20 um, now l = 0.75 um, whose
body is about 10 ohm at 260 ohm a square) and COUT. The impedance into RFOUT is roughly the follower's
emitter impedance plus RSER, so it lies below 50 ohm, and it is lowest where the follower's gm is
high and the rppd low, at the fast corner when cold. The input is matched by the shunt feedback, and
RSER makes up the rest of the output's 50 ohm. The specification has no S22 row, so our own row
``s22_band`` holds abs(S22) at most -10 dB over the band at every corner and temperature.

The sparam bench prints ``zout_re_ohm`` and ``zout_im_ohm``, the impedance into RFOUT at 2.44 GHz
with RFIN in 50 ohm, taken from S22 at that point as 50 (1 + S22) / (1 - S22). It already printed
``s22_max_db``, the greatest abs(S22) over 2.400 to 2.4835 GHz. The stability bench now has a second
sweep from 1 to 100 MHz, 20 points a decade, below the specified 0.1 to 50 GHz, and prints
``mu_low_min``, ``mu_prime_low_min`` and ``f_mu_low_mhz``, the frequency of the least mu. Its first
sweep and figures are unchanged.

Output impedance over the corners
---------------------------------

The figures below are from the sparam bench on the R/C netlist that ``signoff run`` extracted for
commit 2ed2f55, with RSER at l = 0.59 um, before the change described under "What a 50 ohm output
costs". Each run used signoff's own deck header for the point (corner
libraries, temperature, cells) with the netlisted bench, one ngspice thread a run. S22 at 2.44 GHz is
computed from Zout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Zout at 2.44 GHz (ohm)
     - S22 at 2.44 GHz (dB)
     - Greatest S22 over the band (dB)
   * - typical
     - -40 / 27 / 125
     - 31.7 - j5.7 / 34.1 - j5.5 / 37.4 - j5.5
     - -12.62 / -13.99 / -16.09
     - -12.54 / -13.88 / -15.94
   * - slow
     - -40 / 27 / 125
     - 37.4 - j4.2 / 40.2 - j4.2 / 44.2 - j4.5
     - -16.34 / -18.57 / -22.13
     - -16.20 / -18.37 / -21.83
   * - fast
     - -40 / 27 / 125
     - 26.9 - j7.7 / 28.8 - j7.4 / 31.6 - j7.2
     - -10.02 / -10.96 / -12.34
     - -9.96 / -10.89 / -12.26
   * - slow_devices_fast_passives
     - -40 / 27 / 125
     - 31.0 - j7.0 / 33.3 - j6.8 / 36.5 - j6.8
     - -12.09 / -13.32 / -15.19
     - -12.01 / -13.21 / -15.05
   * - fast_devices_slow_passives
     - -40 / 27 / 125
     - 32.3 - j4.8 / 34.8 - j4.6 / 38.2 - j4.5
     - -13.06 / -14.57 / -16.93
     - -12.98 / -14.46 / -16.77

So S22 misses -10 dB only at fast, -40 C, by 0.04 dB at the lower band edge. The schematic netlist
is worse, because the R/C netlist adds wire resistance in series with RSER: -8.50 dB at fast, -40 C
(Zout 23.4 - j7.6 ohm). The review's C-only netlist gave -8.70 dB.

Two checks were run at fast, -40 C on the same netlist. An AC current of 1 A into RFOUT with RFIN
on 50 ohm gives 26.876 - j7.690 ohm, the same as the bench's 26.876 - j7.690 ohm from S22. ngspice's
own db(S22) at the 2.44 GHz point is -10.022 dB, and the same value follows from Zout.

What a 50 ohm output costs
--------------------------

To bring S22 under -10 dB at fast, -40 C we lengthened RSER in copies of the schematic netlist
(``build/netlist/lna_feedback.spice`` from ``make netlist``), with signoff's deck headers for the three
points. S21 is taken at the two points where it has the least margin on the R/C netlist.

.. list-table::
   :header-rows: 1

   * - RSER l (um)
     - S22 at fast, -40 C (dB)
     - S21 at slow_devices_fast_passives, 125 C (dB)
     - S21 at slow, 125 C (dB)
   * - 0.59 (now)
     - -8.50
     - 13.59
     - 13.74
   * - 0.8
     - -9.54
     - 13.33
     - 13.44
   * - 1.0
     - -10.58
     - 13.09
     - 13.17
   * - 1.2
     - -11.68
     - 12.85
     - 12.91
   * - 1.4
     - -12.85
     - 12.63
     - 12.65
   * - 1.7
     - -14.75
     - 12.29
     - 12.28
   * - 2.0
     - -16.83
     - 11.97
     - 11.93

With l = 1.0 um (w = 20 um as now) we ran the sparam bench at all 15 points on both netlists. For the
R/C netlist the RSER device of 2ed2f55's extraction was changed in a copy of signoff's cells, so the
wiring is that of the present layout, not of a new one.

.. list-table::
   :header-rows: 1

   * - RSER l = 1.0 um
     - Greatest S22 over the band (dB)
     - Least S21 (dB)
   * - R/C netlist
     - -12.17 (fast, -40 C)
     - 12.71 (slow, 125 C), 12.72 (slow_devices_fast_passives, 125 C)
   * - Schematic netlist
     - -10.58 (fast, -40 C)
     - 13.09 (slow_devices_fast_passives, 125 C)

S21 loses 0.48 to 0.54 dB at the hot corners, so it stays above the 12 dB limit at every point. The
mismatch row at slow_devices_fast_passives, 125 C was run as well, with signoff's 30 seeds and the
same copy of the cells: its worst seed (12) falls from 12.87 to 12.39 dB, and every seed loses 0.48
to 0.49 dB.

The R/C netlist misses -10 dB by only 0.04 dB, so a smaller step is enough there. We took l = 0.75 um
(commit 08fb9b7, layout redrawn) and added the row ``s22_band``. ``signoff sim`` of the sparam bench
on that commit's R/C netlist gives the greatest S22 of -10.81 dB at fast, -40 C (Zout 28.8 - j7.8 ohm
at 2.44 GHz), the least S21 of 13.01 dB at slow_devices_fast_passives, 125 C (13.21 dB before) and
S11 at slow, 125 C of -10.77 dB (-10.67 dB before). The datasheet gives Zout over the corners from
the sign-off run.

Stability below 0.1 GHz
-----------------------

The coupling capacitors open both ports at low frequency, so mu and mu' tend to 1 from above as the
frequency falls. Between about 30 and 60 MHz they dip. On the present layout they fall just below 1
at 7 of the 15 corner and temperature points (least mu 0.99935 and mu' 0.99410, both at
slow_devices_fast_passives, -40 C, ``.ci/run`` of b472b20), as the datasheet gives. The table below is
of the same R/C netlist of 2ed2f55, where they fell below 1 at four points, mostly cold ones:

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - Least mu
     - At (MHz)
     - Least mu'
   * - slow_devices_fast_passives, -40 C
     - 0.99961
     - 50.1
     - 0.99621
   * - slow_devices_fast_passives, 27 C
     - 0.99992
     - 50.1
     - 0.99923
   * - slow, -40 C
     - 0.99979
     - 35.5
     - 0.99786
   * - typical, -40 C
     - 0.99984
     - 39.8
     - 0.99826
   * - the other 11 points
     - 1.00001
     - 1 (the sweep's end)
     - 1.00007 to 1.00016

At slow_devices_fast_passives, -40 C both are below 1 at the grid points from 39.8 to 56.2 MHz. No
row judges this range, and the datasheet states it beside the stability rows. The review's C-only
netlist gave 0.998 at 35 MHz at fast, 125 C; on the R/C netlist that point stays above 1. A finer
sweep at slow_devices_fast_passives, -40 C (400 points a decade, 30 to 70 MHz) finds 0.999603 at
48.9 MHz for mu and 0.996006 at 47.5 MHz for mu', so the 20 point grid reads mu' about 2e-4 high. The
S-parameters that ngspice prints at 50.1 MHz give mu = 0.999606 and mu' = 0.996211 when worked
through the Edwards-Sinsky formulas in a separate script, as the bench does.

Cost in CI
----------

These times are from before the operating-point starts that every op bench now has (README), which
take the operating points at -40 and 27 C from about 8 s to about 1.5 s.

The sparam bench adds no analysis. The stability bench adds one sp analysis, and with it a second
operating point, which dominates its time on the R/C netlist (an operating point alone took 12 s, the
41 points of the low sweep about 1 s). One run at fast, 125 C on one core, with other simulations on
the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
   * - sparam
     - 9.9, 8.1, 14.4
     - 8.1, 9.4, 14.1
   * - stability
     - 16.7, 21.9, 18.1, 19.7
     - 27.1, 30.3, 21.9, 26.7

The runs alternated between the old and the new deck, one at a time. The stability bench takes 4 to
10 s more a run, 7 s on average, so its 15 runs in ``signoff run`` add about 2 minutes of one core,
or about 1 minute on CI's two cores. The sparam figures differ by no more than the load of the
machine moved them.
