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
