Linearity
=========

lna_feedback has two stages inside one shunt-feedback loop. Q1 (three npn13G2, Nx=10) is a common
emitter stage with RL to the core rail, and Q2 (npn13G2, Nx=8) follows its collector c1 to e2. RF and
CF close the loop from e2 to Q1's base b1, and RSER and COUT take e2 to RFOUT. The follower's emitter
is held by a 20:1 sg13_lv mirror (MF1_1 to MF1_20), which sinks about 1 mA.

For small signals both stages are weak sources of distortion. Q1's collector current is exponential
in its base voltage and expands, while the follower's base-emitter voltage grows with the log of its
emitter current and compresses. The follower is class A, so once the signal current it must drive
into 50 ohm and into RF reaches its sink current, it cuts off on the negative half wave. The
follower sets the 1 dB compression point by that cut-off and, well below it, most of the
third-order intermodulation by its log law.

The specification asks, as a stretch row, for an input third-order intercept (IIP3) of at least
-5 dBm with two tones near 2.44 GHz. The design misses it by 15 to 19 dB at every corner, and the
rest of this note explains why that cannot be closed within the 5 mA supply limit.

Testbench
---------

The ``linearity`` bench drives RFIN from a 50 ohm source and loads RFOUT with 50 ohm. Input levels
are available power from the source, so a tone of P dBm has an EMF amplitude of
sqrt(0.4 * 10^(P/10)) V. The bench runs two transients, each from the operating point.

Two tones of -45 dBm each at 2.40 and 2.48 GHz (both inside the 2.400 to 2.4835 GHz band, centred on
2.44 GHz) put IM3 at 2.32 and 2.56 GHz. After 2.5 ns of settling, a window of exactly 12.5 ns, one
period of the 80 MHz spacing, holds a whole number of periods of every tone and product, so a
rectangular DFT at each of the four frequencies has no leakage. The run uses steps of at most 10 ps,
and the output and the source EMF are resampled onto a 10 ps grid with ``linearize``. For each side,

   IIP3 = Pin + (P1 - P3) / 2

with Pin the measured tone level, P1 the output power of the nearer tone and P3 that of the IM3
product. The bench reports the lower of the two sides.

A single tone at 2.44 GHz then steps through -50, -36, -33, -30, -27 and -24 dBm, 5 periods at each
level. Each step falls on a zero crossing of the sine, and the gain is read from the last 2 periods
of each level. The 1 dB point is where the gain has fallen 1 dB below its value at -50 dBm,
interpolated linearly in input power (mW) between the two levels around it. For a cubic term the
gain ratio is linear in input power, so the interpolation is exact there. If the gain never falls
by 1 dB up to -24 dBm, the bench says so in its log and prints no ``p1db_dbm``.

A level of 2.05 ns is much shorter than the time that the shift of e2 and b1 under a large tone
needs to settle, so ``p1db_dbm`` reads 0.25 to 0.33 dB high. The settled figure of every corner is
given beside the bench's under Settling of the single tone.

.. list-table:: Figures printed by the bench
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - iip3_dbm
     - lower of iip3_lower_dbm and iip3_upper_dbm, read by the stretch row ``iip3``
   * - iip3_lower_dbm, iip3_upper_dbm
     - IIP3 from the 2.32 GHz and the 2.56 GHz product
   * - tone_dbm, im3_lower_dbm, im3_upper_dbm
     - measured tone level at the input and the two IM3 output powers
   * - p1db_dbm
     - input 1 dB compression point, our own figure with no limit
   * - gain_db
     - single-tone transducer gain at -50 dBm, to compare with S21
   * - level_dbm, compression_db
     - a table in the log, the gain drop at each level of the single tone

We print ``p1db_dbm`` without a row. The specification has no limit for it, and a row would only
add a second bar of our own for the same cut-off.

Choice of level, step and window
--------------------------------

The tone level must sit in the 3:1 region. On the R/C netlist at typical, 27 C the IM3 products rose
from -92.80 and -92.39 dBm at -50 dBm a tone to -77.34 and -77.03 dBm at -45 dBm, a slope of 3.09
and 3.07, and to -61.15 and -60.87 dBm at -40 dBm, a slope of 3.24 over the second 5 dB. At -40 dBm
the follower is near cut-off and the intercept reads 0.7 dB low (-22.64 dBm against -21.91 dBm at
-45 dBm and -21.69 dBm at -50 dBm). We use -45 dBm.

Halving the step to 5 ps (and the resampling grid with it) on the same netlist moved the IM3
products by 0.001 and 0.010 dB, iip3_dbm from -21.908 to -21.889 dBm, and p1db_dbm from -31.722 to
-31.708 dBm. At -40 dBm a tone, halving the step moved iip3_dbm by 0.010 dB, and tightening reltol
from 1e-3 to 1e-5 (with trtol raised so that the steps stay at 10 ps) moved it by 0.002 dB. The
trapezoidal rule is kept, since at these steps it has settled and, unlike Gear, it does not damp
the tones.

Segments of 10 periods in place of 5 moved p1db_dbm by 0.04 dB (typical, 27 C). That is the
input coupling (CIN, about 13 pF, into some 100 ohm), with a time constant near 1.3 ns, and the
two-tone window starts after about two of them. The shift of the operating point under a large
tone is much slower and is left out of p1db_dbm (Settling of the single tone, below). At -45 dBm a
tone the rectified current is negligible.

Because the simulated points are offset from the resampling grid by a fixed fraction of a step,
``linearize`` acts as a two-tap filter and lowers every amplitude by about 0.02 dB at 10 ps. It
cancels in every gain and in P1 - P3, but reads Pin, iip3_dbm and p1db_dbm 0.02 dB low
(tone_dbm reads -45.02 dBm).

On the R/C netlist one run takes 50 s of one core on a quiet machine and 52 to 61 s with the shared
machine under load (wall time, ngspice-45, one thread, KLU). ``signoff sim signoff/lna_feedback.toml
linearity --corner CORNER --samples 0`` took 53 to 65 s a corner, extraction included. The bench adds
five such runs to ``signoff run``, about 2.5 minutes on two cores. On the schematic netlist a run
takes about 3 s.

Settling of the single tone
---------------------------

A large tone moves the operating point. At -30 dBm at typical, 27 C the mean of e2 settles 21.6 mV
higher and that of b1 0.78 mV lower than at -50 dBm, and the latter alone takes about 3 % off Q1's
collector current. The shift builds up through b1's node and the bias loop, so it needs tens of ns.
A copy of the settled level deck below that reads the gain over every 10 periods (4.1 ns) at
-30 dBm shows the course: 12.61 dB over the first 10 periods, 12.435 dB near 41 ns, and within
0.001 dB of its final 12.4435 dB from about 70 ns on. The bench moves to the next level every
2.05 ns, so it sees too little compression at every level and reads ``p1db_dbm`` high.

The bench keeps its stepped tone, because settled levels would take its single tone from 12.3 ns to
more than a microsecond of simulated time at every corner in CI. The settled figure is measured
outside CI with ``design/linearity/settled.tcl``. It takes the deck that ``signoff sim`` ran for
the bench at one corner, with its corner lines, temperature, solver options, starting values and
``cells.spice``, and runs one transient from the operating point for each of the bench's levels,
with the tone held at that level for 200 ns (488 periods). The gain is read with the bench's DFT
over the last 10 periods, and again 50 and 100 periods earlier. A run fails if over its last 50
periods the gain has moved by more than 0.003 dB, or e2 or b1 by more than 0.2 mV. The 1 dB point
is then found from the settled gains by the bench's own rule, and one more level is run at that
point (the check level). Its compression shows how far the interpolation between the bench's
levels is off, and the settled figure is interpolated again with it included.

We first held the levels for 100 ns. That was enough at typical, 27 C, where the gain moved by at
most 0.0004 dB over the last 50 periods, but at slow, 125 C e2 still moved by 0.35 mV over the last
50 periods at -27 dBm, and the run failed. With 200 ns nothing moved by more than 0.0001 dB and
0.001 mV over the last 50 periods at any level of any corner.

The bench and the settled runs below use the same R/C netlist, that of a32c1b3 as ``signoff sim
signoff/lna_feedback.toml linearity --samples 0`` extracts it, at each corner's own temperature.
Its five run folders were copied to ``build/p1db/sim``, and ``tclsh design/linearity/settled.tcl
run CORNER 200 build/p1db/sim`` ran the settled levels from them.
``tclsh design/linearity/settled.tcl table design/linearity/settled.csv 200 typical slow fast
slow_devices_fast_passives fast_devices_slow_passives`` wrote the table that the datasheet reads,
in which ``error_db`` is the part of the error that comes from settling alone (the bench's figure
less the settled one at the bench's levels).

.. list-table:: Input 1 dB compression point, R/C netlist of a32c1b3
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - p1db_dbm (bench, dBm)
     - Settled at the bench's levels (dBm)
     - Check level (dBm)
     - Compression there (dB)
     - Settled (dBm)
     - Bench error (dB)
   * - typical, 27 C
     - -31.58
     - -31.89
     - -31.91
     - 0.996
     - -31.90
     - 0.32
   * - slow, 125 C
     - -30.64
     - -30.93
     - -30.95
     - 0.996
     - -30.93
     - 0.29
   * - fast, -40 C
     - -31.82
     - -32.15
     - -32.17
     - 0.992
     - -32.15
     - 0.32
   * - slow_devices_fast_passives, 125 C
     - -29.46
     - -29.69
     - -29.71
     - 0.999
     - -29.71
     - 0.25
   * - fast_devices_slow_passives, -40 C
     - -33.40
     - -33.76
     - -33.78
     - 0.986
     - -33.73
     - 0.33

The bench reads 0.25 to 0.33 dB high at every corner. Nearly all of it is settling. The check
level compresses by 0.986 to 0.999 dB, so interpolating between the bench's levels is off by less
than 0.03 dB (most at fast_devices_slow_passives, -40 C, where the point lies between -36 and
-33 dBm). The levels above are the measured EMF levels, which read 0.02 dB low after
``linearize`` in both runs.

The shift grows with the level, and so does the bench's shortfall in compression. At typical,
27 C:

.. list-table:: Single tone at typical, 27 C, R/C netlist of a32c1b3
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Level (dBm)
     - Compression, bench (dB)
     - Compression, settled (dB)
     - Shift of e2 (mV)
     - Shift of b1 (mV)
   * - -36.02
     - 0.278
     - 0.318
     - 3.95
     - -0.17
   * - -33.02
     - 0.653
     - 0.727
     - 9.06
     - -0.37
   * - -30.02
     - 1.557
     - 1.678
     - 21.65
     - -0.78
   * - -27.02
     - 3.175
     - 3.359
     - 47.97
     - -1.69
   * - -24.02
     - 5.209
     - 5.526
     - 89.98
     - -3.63

The settled gain at -50 dBm is 0.009 dB above the bench's (14.122 against 14.113 dB), since the
bench reads its first level before the input coupling has quite settled.

The settled figure was checked with longer and shorter runs. At typical, 27 C the same runs with
100 ns a level gave -31.897 dBm, 0.0003 dB from the 200 ns figure, and the copy of the level deck
that reads every 10 periods gave the same gain at -30 dBm after 164 ns as the 200 ns run, to
0.000001 dB. At slow, 125 C, where the shift settles slowest, -33 and -30 dBm held for 400 ns
(``tclsh design/linearity/settled.tcl level slow LEVEL 400 build/p1db/sim``) gave the gains of the
200 ns runs to 0.000001 dB, and the 1 dB point interpolated with them moved by less than 0.00001 dB.
The repair issue's -31.85 dBm at typical, 27 C, from a separate transient per level read after
26 ns, lies between the bench's figure and ours. At 26 ns the gain at -30 dBm in the copy above is
still 0.02 dB above its final value.

Each settled level takes about 5 minutes of one core (about 19 500 steps of 10.2 ps), so a corner
takes about 36 minutes and the five corners 3 hours. None of this runs in CI. The settled runs
must be repeated, and ``design/linearity/settled.csv`` written again, whenever the bench's
``p1db_dbm`` moves by more than 0.05 dB at any corner, because the datasheet generator then
refuses the table.

Results
-------

The R/C-extracted netlist of 2ed2f55 as signoff builds it (the corner lines and ``cells.spice`` of
the sparam bench's folders of that run) was run with ``build/benches/linearity.spice`` at each
corner's own temperature. ``signoff sim`` of this branch at each of the five corners gave the same
figures to the last digit it prints.

.. list-table:: R/C netlist, -45 dBm a tone
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Corner
     - iip3_lower_dbm
     - iip3_upper_dbm
     - iip3_dbm
     - p1db_dbm
     - gain_db
     - S21 (sparam)
   * - typical, 27 C
     - -21.73
     - -21.91
     - -21.91
     - -31.72
     - 14.33
     - 14.35
   * - slow, 125 C
     - -21.14
     - -21.31
     - -21.31
     - -30.79
     - 13.23
     - 13.26
   * - fast, -40 C
     - -21.46
     - -21.63
     - -21.63
     - -31.95
     - 14.99
     - 15.01
   * - slow_devices_fast_passives, 125 C
     - -19.80
     - -19.96
     - -19.96
     - -29.59
     - 13.19
     - 13.21
   * - fast_devices_slow_passives, -40 C
     - -23.56
     - -23.74
     - -23.74
     - -33.58
     - 15.25
     - 15.27

The single-tone gain at -50 dBm agrees with S21 at 2.44 GHz from the sparam bench (values of the
same signoff run) to 0.02 to 0.03 dB, which is the resampling loss above. That checks the power
scale of the bench against a second simulation. At typical, 27 C the gain falls by 0.29, 0.68,
1.62, 3.26 and 5.31 dB at -36, -33, -30, -27 and -24 dBm.

The second review (Design review of the Pauro plan, Review of the block as built, B4) found an IIP3
of about -22 dBm and an input P1dB of about -31 dBm at typical, 27 C. With tones of -40 dBm, as in
that review, the bench reads -22.64 dBm, and p1db_dbm is -31.72 dBm.

The IIP3 follows the follower's sink current, which comes from the PTAT core. It is lowest at
fast_devices_slow_passives, -40 C (0.86 mA on the schematic netlist), and highest at
slow_devices_fast_passives, 125 C (1.14 mA). The high-gain corners also need a larger swing at e2
for a given input.

The upper product is 0.25 to 0.31 dB stronger than the lower at every corner, so iip3_dbm always
comes from the upper side here.

Hand calculation
----------------

The operating point and small-signal figures below come from the schematic netlist at typical,
27 C (``.op`` and ``.ac`` at 2.44 GHz with probes in series with Q2's emitter and RL, on a copy).
They are: the follower current I_E = 0.982 mA, Q1's collector current 2.10 mA, RL = 174 ohm,
RF = 455 ohm, RSER = 11.2 ohm, VT = 25.9 mV. Per volt of source EMF, b1 moves by 0.496 V, c1 by
5.64 V and e2 by 3.37 V. The load on e2 is (RSER + 50) in parallel with RF and b1, about 54.6 ohm.
The loop gain, with RF's e2 end driven from a separate source and a replica of RF loading e2, is
0.52 at -50 degrees, so ``|1 + T|`` = 1.39.

Feedback divides the IM3 that each stage makes by ``|1 + T|`` and leaves the fundamental at a given
input alone (the input stays matched), so each intercept moves up by 10 log10(1.39) = 1.4 dB.

* Q1. Its collector current is Ic exp(vb / VT), whose cubic term gives an intercept at a base
  amplitude of sqrt(8) VT. With feedback that is sqrt(8 * 1.39) * 25.9 mV = 86 mV at b1, 174 mV of
  EMF, or -11.2 dBm. The term expands.
* The follower. Its emitter voltage loses VT ln(1 + i / I_E). With two tones of emitter current
  amplitude x I_E each, the cubic term puts VT x^3 / 4 at each IM3 frequency, of which 54.6 / (54.6
  + 26.3) = 0.675 reaches e2 (26.3 ohm is VT / I_E), against a fundamental of x I_E 54.6 ohm. They
  are equal, after the feedback, at x^2 = 4 * 1.39 * 0.982 mA * 54.6 ohm / (0.675 * 25.9 mV) = 17.1,
  an emitter current of 4.06 mA, 0.222 V at e2, 65.8 mV of EMF, or -19.7 dBm. The term compresses.

The two terms have opposite signs, so in power 1 / IIP3 = 1 / IIP3(follower) - 1 / IIP3(Q1), which
gives -19.0 dBm (-20.2 dBm if they added). The schematic netlist reads -21.04 dBm at typical, 27 C,
and the R/C netlist -21.91 dBm. The hand figure is about 2 dB optimistic. It leaves out the
second-order terms of both stages, which mix with the fundamental around the loop, and the
follower's base drive from RL. It does show that the follower sets the figure, and that the
figure is compressive, as the single-tone run confirms.

The 1 dB point can be checked the same way. The follower cuts off when its signal current reaches
I_E, at 0.982 mA * 54.6 ohm = 53.6 mV at e2, 15.9 mV of EMF, or -32.0 dBm. The bench reads
-31.72 dBm (R/C) and -31.26 dBm (schematic). At fast_devices_slow_passives, -40 C the same estimate
gives -34.1 dBm for -33.58 dBm (R/C), and at slow_devices_fast_passives, 125 C -29.5 dBm for
-29.59 dBm.

The stretch row
---------------

An IIP3 of -5 dBm with 13.2 to 15.3 dB of gain means an output intercept of +8.2 to +10.3 dBm, an
amplitude of 0.8 to 1.0 V and 16 to 21 mA in 50 ohm. The follower can deliver at most its sink
current before it cuts off. With about 1 mA that is 44 mV at RFOUT, -17.2 dBm, and the follower's
output intercept in the hand model is about -5 dBm (-19.7 dBm plus 14.7 dB of gain on the schematic
at typical, 27 C).

In the hand model the follower's output intercept grows as I_E cubed, so the missing 14 dB needs
about three times the sink current, 3 mA at typical, 27 C. The supply already draws 4.66 mA at
fast, 125 C (R/C), where the sink is largest (about 1.25 mA on the schematic), so three times the
sink there would take the supply to about 7 mA. If the 0.34 mA left under the 5 mA limit at that
corner went to the sink, the follower's class-A swing would reach about 1.6 mA, 71 mV at RFOUT or
-13 dBm, still 21 dB below the output intercept that the row needs.

Q1 caps the figure as well. With the present loop gain its own intercept is near -11 dBm, so even an
ideal follower would leave the block 6 dB short. Raising Q1's intercept to -5 dBm needs ``|1 + T|``
near 6, or emitter degeneration, and both cost gain, current or noise figure that the binding rows
(S21 at least 12 dB, NF at most 3.5 dB) do not leave. The row stays pending.

Attempts
--------

Each attempt was run on a copy of ``build/netlist/lna_feedback.spice`` of this branch, with the
netlisted sparam, noise, supply and linearity decks of this branch and the corner lines that signoff
wrote for the run of 2ed2f55 (ngspice-45, one thread), at the corners that bind each row. The first
line of the table is the same run on the netlist as drawn. design/lna_feedback.spice is unchanged.
The rows on the schematic read slightly better than on the R/C netlist (for the base design, S21 at
slow_devices_fast_passives, 125 C is 13.59 dB against 13.21 dB, and IIP3 at typical, 27 C is
-21.04 dBm against -21.91 dBm).

.. list-table:: Schematic netlist, design of 2ed2f55 and copies
   :header-rows: 1
   :widths: 26 11 11 11 11 10 10 11

   * - Netlist
     - IIP3 typical, 27 C (dBm)
     - IIP3 fast_devices_slow_passives, -40 C (dBm)
     - S11 slow, 125 C (dB)
     - S21 slow_devices_fast_passives, 125 C (dB)
     - NF slow_devices_fast_passives, 125 C (dB)
     - Supply fast, 125 C (mA)
     - P1dB typical, 27 C (dBm)
   * - As designed
     - -21.04
     - -22.92
     - -12.27
     - 13.59
     - 2.83
     - 4.643
     - -31.26
   * - 1. Sink of 26 MF1 devices for 20
     - -18.94
     - -20.71
     - -13.11
     - 13.99
     - 2.81
     - 5.019
     - -29.57
   * - 2. RF 2.75 um long for 3.25 um
     - -20.47
     - -22.30
     - -13.94
     - 13.03
     - 2.96
     - 4.643
     - -30.79
   * - 3. Sink of 24 MF1 devices and RF 2.4 um
     - -18.46
     - -20.16
     - -15.77
     - 12.81
     - 3.06
     - 4.894
     - -29.17
   * - Sink of 24 MF1 devices
     - -19.57
     - -21.38
     - -12.86
     - 13.88
     - 2.81
     - 4.894
     - -30.10
   * - Sink of 24 MF1 devices and RF 2.75 um
     - -18.98
     - -20.72
     - -14.60
     - 13.31
     - 2.94
     - 4.894
     - -29.58
   * - RSER 0.3 um long for 0.59 um
     - -21.45
     - -23.41
     - -12.05
     - 13.96
     - 2.82
     - 4.643
     - -31.57

Attempt 1 gave 2.1 dB for 30 % more sink current (30 log10(1.3) would be 3.4 dB, but Q1's
opposite term grows in weight), and it takes the supply over its 5 mA limit at fast, 125 C. Attempt
2 raises the loop gain and buys 0.6 dB for 0.56 dB of S21 and 0.13 dB of NF. Attempt 3, the best
that keeps every binding row on the schematic, gains 2.8 dB at the worst corner. Its S21 of 12.81 dB
would be near 12.4 dB on the R/C netlist (0.38 dB lower for the base design), so it spends most of
the S21 margin, and a third of the NF margin, for a figure still 15 dB short of the stretch row at
the worst corner on the schematic. A lower RSER loses 0.4 dB, since more of e2's swing reaches the
load and the follower carries more current for the same input. None of these is taken into the
design.

Tests
-----

``tests/bench_measure.test`` runs the netlisted bench on stand-in DUTs with the cases in
``tests/cases/benches``. ``linearity_cubic.spice`` is y = a1 x + a3 x^3 of the voltage x at RFIN
behind a 50 ohm input, driving the load through 50 ohm. Its IIP3 and 1 dB point are known in closed
form (the tests compute them with the same fit as the bench, including the compression of the
fundamental by the other tone). ``linearity_delay.spice`` adds b3 xd^3 of x delayed by 2.08 ns
through a lossless line, which adds to the IM3 on one side and takes from it on the other.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - linearity-1.1, 1.2
     - the hand formulas: the fitted IIP3 of the chosen a3 is its target, and the 1 dB point lies
       9.64 dB below the small-signal intercept
   * - linearity-2.1
     - IIP3 of -22 dBm and its 1 dB point, with gain_db, within 0.05 dB
   * - linearity-2.2, 2.3
     - b3 = +a3/2 and -a3/2: the lower and then the upper side holds iip3_dbm, within 0.05 dB
   * - linearity-3.1, 3.2
     - IIP3 of -5.1 and -4.9 dBm read below and above the row's -5 dBm, within 0.05 dB
   * - linearity-4.1
     - a 1 dB point between the first two levels, within 0.05 dB
   * - input-4.1
     - no 1 dB compression up to -24 dBm: the run fails for want of p1db_dbm
   * - input-4.2
     - an operating point that cannot be solved fails the run
   * - input-4.3
     - a deck that resamples a vector the run does not have fails

All of them pass.

``tests/linearity_settled.test`` covers ``design/linearity/settled.tcl``. It checks the 1 dB point
and the check level against the bench's interpolation by hand, with a drop just short of and just
past 1 dB, and the settling limits just inside and just past 0.003 dB and 0.2 mV. It runs one level
on a stand-in whose e2 and b1 follow the input power through 5 ns, which passes, and through
40 ns, which fails, and a whole corner on a cubic stand-in (the one above with e2 and b1 added),
whose settled 1 dB point lies within 0.01 dB of its closed form and whose check level compresses
by 1.00 dB. A deck without the amplitude function, a level or a temperature, a garbled bench log or
result, results from two commits and a run folder without one thread a run all fail.
``tests/datasheet.test`` covers the compression table of the datasheet: a bench figure just inside
and just past 0.05 dB from the settled table's, on either side, and a settled table that is
garbled, has a field or a corner missing or twice, or lacks its commit or settling time.

The stand-ins run with reltol 1e-7 and a loose trtol. At the default reltol, Newton stops within
some 5 uV of the cubic output, while a stand-in near -5 dBm has an IM3 of about 1 uV at -45 dBm a
tone.
The lossless line breaks the 10 ps steps at its own breakpoints, and with irregular steps the
linear resampling misreads an IM3 80 dB down by about 0.3 dB, so only the two cases that need the
delay use it. On the amplifier the steps stay at 10 ps and its IM3 is 43 to 50 dB below the tones.

A netlist with the clamp on c1 and the PD input buffer was not available for this note, so the
bench has not been run on one. At -45 dBm a tone, c1 swings by about 40 mV peak around 1.12 V
(5.64 V per volt of EMF, typical, 27 C, small-signal), and by about 71 mV at -40 dBm, which a clamp
must leave alone. The single tone reaches some 0.2 V at c1 at -24 dBm, where a clamp may act and
move p1db_dbm.
