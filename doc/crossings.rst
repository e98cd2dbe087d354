Supply and corner crossings
===========================

The specification judges ``lna_feedback`` at VCC = 1.5 V over five corners and -40, 27 and 125 C.
Supply tolerance is not part of it, but before the corners count as closed we run the benches once,
outside CI, where the ranges cross: slow and cold, fast and hot at low and high supply, and the two
corners that set passives against transistors. Every figure below is from the R/C-extracted netlist.

What was run
------------

The layout, the extraction and the sparam, noise, stability and supply benches are those of 06c91ba.
The startup bench is that of fa8cc08, which differs from 06c91ba only in KLU's pivot threshold (see
below). The runs were made on 2026-12-25 in a worktree of that tree, with these commands:

.. code-block:: sh

   signoff sim signoff/lna_feedback.toml sparam noise stability supply \
       --corner typical,fast,slow,fast_devices_slow_passives,slow_devices_fast_passives \
       --at vdd=1.425,1.575 --at temp=-40,125 --samples 0 -j 4 --out build/crossings
   signoff sim signoff/lna_feedback.toml startup --corner fast,slow \
       --at vdd=1.575 --at temp=-40,125 --samples 0 -j 2 --out build/crossings_startup
   signoff sim signoff/lna_feedback.toml supply --corner fast \
       --at vdd=1.575 --at temp=125 --samples 30 -j 4 --out build/cross_mm_supply
   signoff sim signoff/lna_feedback.toml sparam noise \
       --corner slow,slow_devices_fast_passives \
       --at vdd=1.425 --at temp=125 --samples 30 -j 4 --out build/cross_mm_rf

``--samples 0`` matters, because ``signoff sim`` otherwise runs the 30 mismatch seeds at every point.

Without mismatch
----------------

Every row of the specification holds at all 20 points. The stretch row for S12 misses at 18 of them,
as it does at 1.5 V. The table gives each row's worst point and the least and greatest value over the
20 points.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 34 14

   * - Row
     - Limit
     - Worst
     - Where
     - Range
   * - S11 in band (dB)
     - at most -10
     - -10.23
     - slow, 125 C, 1.425 V
     - -13.68 to -10.23
   * - S21 at 2.44 GHz (dB)
     - at least 12
     - 12.76
     - slow_devices_fast_passives, 125 C, 1.425 V
     - 12.76 to 15.45
   * - NF in band (dB)
     - at most 3.5
     - 2.81
     - slow_devices_fast_passives, 125 C, 1.425 V
     - 1.48 to 2.81
   * - mu, 0.1 to 50 GHz
     - at least 1
     - 1.0055
     - slow_devices_fast_passives, -40 C, 1.425 V
     - 1.0055 to 1.0167
   * - mu', 0.1 to 50 GHz
     - at least 1
     - 1.0322
     - slow_devices_fast_passives, -40 C, 1.425 V
     - 1.0322 to 1.0979
   * - Supply current (mA)
     - at most 5
     - 4.775
     - fast, 125 C, 1.575 V
     - 2.317 to 4.775
   * - Power-down current (uA)
     - at most 1
     - 0.166
     - fast and fast_devices_slow_passives, 125 C, 1.575 V
     - 0.002 to 0.166
   * - sg13_lv terminal voltage (V)
     - at most 1.32
     - 0.443
     - slow_devices_fast_passives, -40 C, 1.575 V
     - 0.280 to 0.443
   * - S12 in band (dB), stretch
     - at most -30
     - -26.71
     - slow_devices_fast_passives, 125 C, 1.425 V
     - -30.25 to -26.71

Low supply is the worse side for every RF row. Q1's current hardly moves with VCC, because the bias
loop holds its drop on RL (0.509 V at 1.425 V and 0.514 V at 1.575 V, fast, 125 C), but its
collector and the follower both sit lower. The follower's sink mirror has its drain on e2, which is
at 0.18 V at 1.425 V and 0.32 V at 1.575 V, and its reference comes from the rail through RFR. On
the schematic at fast, 125 C, Q2's current rises from 1.19 to 1.39 mA over the range, which is 86 %
of the rise of the supply current there (4.52 to 4.76 mA, and 4.525 to 4.775 mA on the R/C
netlist). S11 at slow, 125 C moves from -10.99 dB at 1.575 V to -10.23 dB at 1.425 V. The node
voltages above are from operating points of the R/C netlist.

The review of the block had run fast, 125 C, 1.425 V on the C-extracted netlist of 2419a4b, before
the bias loop (S11 -13.02 dB, S21 14.32 dB, NF 2.40 dB, mu 1.0072, 4.50 mA). The R/C netlist of
the loop reads -12.40 dB, 13.94 dB, 2.46 dB, 1.0060 and 4.525 mA there.

Start-up at high supply
-----------------------

Q1's collector sees the highest voltage during start-up at high supply, so the startup bench ran at
1.575 V at fast and slow, -40 and 125 C. All four rows hold.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 16 16

   * - Point
     - vce_max (V)
     - settle_us
     - settled ratio
     - lv_vmax (V)
     - Run time (min)
   * - fast, -40 C
     - 1.3222
     - 0.411
     - 1.000
     - 0.488
     - 2.0
   * - fast, 125 C
     - 1.3313
     - 0.245
     - 1.000
     - 0.397
     - 2.0
   * - slow, -40 C
     - 1.3027
     - 0.637
     - 1.000
     - 0.470
     - 2.1
   * - slow, 125 C
     - 1.2891
     - 0.372
     - 1.000
     - 0.397
     - 2.3

The limits are 1.4 V, 1 us, 0.95 and 1.32 V. The highest VCE is 1.331 V at fast, 125 C, 69 mV below
the limit. Run times are for one ngspice run on one core.

The first run of this bench, with KLU at its default pivot threshold (1e-3), failed at slow, 125 C,
1.575 V. Its operating points failed after gmin and source stepping, with singular-matrix warnings at
the thermal node of an rppd, and the transient operating point ended in "timestep too small". We then
solved the enabled and power-down operating points alone at all 45 points of five corners, three
temperatures and VCC 1.425, 1.5 and 1.575 V, from copies of that run's deck with only the corner,
temperature, supply and options changed. The script that wrote the copies was a one-off and is not
kept. With pivrel 1e-3, one to three points failed with each of the three ``.nodeset`` lines we tried
(the bench's, none, and one that follows VCC), with pivrel 1e-2 three failed, and with the default
solver or KLU at pivrel 0.1 none did. The benches took pivrel 0.1, and the next ``.ci/run`` (clean
clone of 3b7edbd) failed the operating point at fast, 125 C, 1.5 V on its own extraction, whose
nodes were numbered differently. Over the same 45 points on both extractions, pivrel 0.1 failed at
0 and 1, 0.5 at 2 and 0, and 1 at none, with the default solver's supply current to the seventh
digit. pivrel 1 makes a transient about 70 % slower (181 against 105 s for the whole bench at slow,
-40 C), so the startup benches solve the operating points and the six cases that start enabled at
pivrel 1 and the five that start from VCC = 0 at 0.1. With that bench (6301263), on a third
extraction, every one of the 45 points ran through:

.. code-block:: sh

   signoff sim signoff/lna_feedback.toml startup \
       --corner typical,fast,slow,fast_devices_slow_passives,slow_devices_fast_passives \
       --at temp=-40,27,125 --at vdd=1.425,1.5,1.575 --samples 0 -j 6 --out build/startup_45

vce_max is at most 1.331 V (fast, 125 C, 1.575 V), the settling time at most 0.673 us (slow, -40 C,
1.425 V), lv_vmax at most 0.488 V and the settled ratio at least 0.99999. The row ``vce_max_high_supply``
keeps the case in CI: it runs the startup bench at slow, 125 C, 1.575 V and reads vce_max there.

Under mismatch
--------------

The mismatch rows of the specification run at 1.5 V. At the crossings that bind, 30 fixed seeds give:

.. list-table::
   :header-rows: 1
   :widths: 26 30 22 22

   * - Figure
     - Point
     - Range over 30 seeds
     - Outside the limit
   * - Supply current (mA)
     - fast, 125 C, 1.575 V
     - 4.505 to 5.122 (sigma 0.126)
     - 1 (seed 9, 5.122)
   * - S11 in band (dB)
     - slow, 125 C, 1.425 V
     - -10.75 to -9.67 (sigma 0.25)
     - 5 (worst seed 12, -9.67)
   * - S11 in band (dB)
     - slow_devices_fast_passives, 125 C, 1.425 V
     - -11.88 to -10.37
     - none
   * - S21 at 2.44 GHz (dB)
     - slow_devices_fast_passives, 125 C, 1.425 V
     - 12.46 to 12.94
     - none
   * - NF in band (dB)
     - slow_devices_fast_passives, 125 C, 1.425 V
     - 2.73 to 2.91
     - none

Two cases miss. The supply current at fast, 125 C, 1.575 V leaves 225 uA to the limit without
mismatch, and its spread under mismatch (sigma 0.126 mA) takes one seed in 30 past it. S11 at slow,
125 C, 1.425 V has 0.23 dB without mismatch and a sigma of 0.25 dB, and five seeds miss by up to
0.33 dB. At 1.5 V the mismatch rows of the specification hold the same two figures with 8 uA and
0.04 dB to spare (``doc/bias_mismatch.rst``), so neither has room for the supply's tolerance. A
follower current that does not rise with VCC would take most of the first, and the second needs an
input match with more margin at the slow hot corner. Either moves the layout and every row after it,
so both are left for a later change. They stand on the pending list as ``pauro:crossings:supply_mismatch_fast_hot_1v575``
and ``pauro:crossings:s11_mismatch_slow_hot_1v425``.

Output match at the supply edges
--------------------------------

Our own row ``s22_band`` holds S22 at most -10 dB over the band at 1.5 V. Its least margin is at
fast, -40 C, where it reads -10.81 dB on a32c1b3 (table below). S22 was not part of the runs above, so the sparam bench was run again on
the R/C netlist of a32c1b3, one ngspice run at a time on one core, with these commands:

.. code-block:: sh

   signoff sim signoff/lna_feedback.toml sparam \
       --corner typical,fast,slow,fast_devices_slow_passives,slow_devices_fast_passives \
       --at vdd=1.425,1.575 --at temp=-40,125 --samples 0 -j 1 --out build/s22_cross
   signoff sim signoff/lna_feedback.toml sparam --corner fast \
       --at temp=-40 --at vdd=1.575 --samples 30 -j 1 --out build/s22_mc
   signoff sim signoff/lna_feedback.toml sparam --corner fast \
       --at temp=-40 --at vdd=1.5 --samples 30 -j 1 --out build/s22_mc_1v5
   signoff sim signoff/lna_feedback.toml sparam --corner fast \
       --at temp=-40 --at vdd=1.575 --samples 30 --seed 2 -j 1 --out build/s22_mc_seed2

Each command extracts the layout anew. The point without mismatch at fast, -40 C, 1.575 V reads
-10.358 dB in all three runs that have it. Every run folder's deck was checked for its corner
libraries, ``.temp``, ``vdd`` and seed, and the mismatch runs use the kit's mismatch libraries.

S22 without mismatch
~~~~~~~~~~~~~~~~~~~~

The table gives the greatest S22 over the band (dB) at the 20 points.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Corner
     - -40 C, 1.425 V
     - -40 C, 1.575 V
     - 125 C, 1.425 V
     - 125 C, 1.575 V
   * - typical
     - -14.57
     - -12.96
     - -18.48
     - -16.42
   * - fast
     - -11.36
     - -10.36
     - -13.92
     - -12.67
   * - slow
     - -19.52
     - -16.64
     - -24.84
     - -22.40
   * - slow_devices_fast_passives
     - -13.82
     - -12.29
     - -17.18
     - -15.34
   * - fast_devices_slow_passives
     - -15.23
     - -13.54
     - -19.80
     - -17.47

S22 holds at all 20 points. Unlike the other RF rows, it is worse at high supply, by 1.0 to 2.9 dB
over the range. Zout falls further below 50 ohm as VCC rises, which fits the follower's current
rising with VCC as it does at fast, 125 C (section Without mismatch), though we did not take the
follower's current at -40 C. At fast, -40 C, Zout at 2.44 GHz is 29.9 - j7.7 ohm at 1.425 V,
28.8 - j7.8 ohm at 1.5 V and 27.8 - j7.9 ohm at 1.575 V, and S22 over the band is -11.36, -10.81 and
-10.36 dB.

S22 under mismatch
~~~~~~~~~~~~~~~~~~

At fast, -40 C the 30 seeds of ``signoff sim`` (seeds 1 to 30) give:

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 14 20 18

   * - VCC (V)
     - Without mismatch (dB)
     - Mean (dB)
     - Sigma (dB)
     - Worst (dB)
     - Above -10 dB
   * - 1.5
     - -10.81
     - -10.87
     - 0.19
     - -10.45 (seed 27)
     - none of 30
   * - 1.575
     - -10.36
     - -10.41
     - 0.17
     - -10.03 (seed 27)
     - none of 30

Every seed holds at 1.575 V, and the least margin is 0.03 dB, at seed 27 (Zout 27.1 - j8.0 ohm).
Seed 27 is also the worst at 1.5 V, where its margin is 0.45 dB. Sigma is taken over the 30 seeds
with n - 1, as ``signoff sim`` prints it.

The margin at the crossing is thin. The mean lies 2.4 sigma inside the limit, so if the spread were
normal about one sample in a hundred would miss, and mean plus 3 sigma is -9.90 dB. To see whether seed 27 is
an unusual draw, a second set of 30 seeds (``--seed 2``, seeds 20001 to 20030) was run at the same
point. It gives a mean of -10.40 dB, a sigma of 0.15 dB and a worst of -10.13 dB (seed 20010), and
none of its 30 seeds misses either. We keep no pending row, because no sample misses.

More margin, if it is wanted, comes most cheaply from RSER (Output match of lna_feedback, section
What a 50 ohm output costs). On the R/C netlist, lengthening RSER from 0.59 to 0.75 um took the
worst S22 from -9.96 to -10.81 dB and the least S21 at 1.5 V from 13.21 to 13.01 dB, and
l = 1.0 um gave -12.17 and 12.71 dB. That is about 0.5 dB of S22 for 0.12 dB of S21 per 0.1 um.
Bringing mean plus 3 sigma at the crossing to -10.2 dB takes about 0.3 dB, so l near 0.8 um, for
about 0.07 dB of S21. S21 has its own least margin at low supply (12.57 dB at
slow_devices_fast_passives, 125 C, 1.425 V in ``build/s22_cross``, and 12.46 dB at worst under
mismatch on 06c91ba, section Under mismatch), so that step leaves it about 0.4 dB. These slopes are
interpolated from the runs of that study and were not built. Any new RSER length means a redrawn
layout and every row run again.
