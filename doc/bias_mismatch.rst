Bias matching
=============

Q1's collector current sets the gain, the input match and most of the supply current, so it has to
hold under mismatch at the corners where those rows have the least margin: S11 at slow, 125 C, S21
and NF at slow_devices_fast_passives, 125 C, and the supply current at fast, 125 C. Our own rows
``s11_mismatch_slow_hot``, ``s21_mismatch_sdfp_hot``, ``nf_mismatch_sdfp_hot`` and
``supply_current_mismatch_fast_hot`` run 30 fixed seeds at those corners, on the R/C netlist.

How the bias works
------------------

The PTAT core (QA, QB and RP) makes a reference current that tracks RL. The core mirror copies it
into Q3, and Q3 biases Q1 through RB, with 30 RB in Q3's own base so that the base currents do not
shift the ratio of 30. This feed-forward path sets Q1's current at power-up and whenever the core
rail is down.

A bias loop then holds Q1's drop on RL to a copy of the same PTAT current on RR, a chain of 16
rppd segments from the core rail. An hv NMOS pair compares Q1's collector, taken through RSF (50 kohm
of rhigh, so that the pair's gate does not load c1 at 2.4 GHz), with the foot of RR. Its output current
goes into Q3's base (b3x). A current into b3x lowers Q3's collector node b3 by that current times the
RB3 chain (about 88 kohm), and b3 drives b1 through RB, so a tail of about 2 uA is enough for a loop
gain of about 14. By hand at typical, 27 C: 1 uA in each half of the pair gives gm = 27 uS, the RB3
chain 88 kohm, the divider from b3 to b1 through RB into Q1's r_pi about 0.59, and Q1 gm times RL
about 14, so the loop gain is about 20 (26 dB). ``sh design/mismatch/loop_gain.sh typical 27``
measures 23.0 dB on the schematic netlist (see the next section).

The loop's low-frequency pole is Q1's base node itself (RB and b3 against Cin and CF, which the
amplifier multiplies by about 13), so the loop needs no compensation capacitor.

The pair compares voltages that the rail moves together, so the loop also removes most of the
supply's effect on Q1's current. Because RR and RL are both rppd and the reference is the PTAT
current, the target moves with the corners as the feed-forward path was meant to. It gives slightly
more current than the old mirror at the slow hot corners (2.50 mA at slow, 125 C, against 2.37 mA)
and the same at fast, 125 C (3.07 mA against 3.10 mA, schematic operating points).

Loop gain and phase margin
--------------------------

``design/mismatch/loop_gain.sh`` opens the loop in two ways, on the schematic or the R/C netlist.

- Injection at the pair's output (``-m output``). The script cuts b3x between the pair's output (the
  drains of MA and MLA) and the rest of the net (Q3's base and the RB3 chain) and runs Middlebrook's
  double injection in the cut: one AC run with a voltage source in series, which gives the voltage
  ratio Tv, and one with a current into b3x, which gives the current ratio Ti. The loop gain T
  follows from 1 / (1 + T) = 1 / (1 + Tv) + 1 / (1 + Ti). Every path of the loop passes through
  the pair's output, so this opens them all.
- Break at MA's gate (``-m gate``), the method the loop was first measured with. MA's gate is held at
  cs1's DC through 1 MH and driven through 1 F, and the loop gain is read as -v(cs1) / v(gate).

The two disagree because the loop has two paths. The pair compares c1 with vr, and both hang from
the core rail, so when Q1's current moves the rail through the header's resistance, both gates move
together and the pair does not respond. The gate break opens MA's side only. MA then takes the rail's
drop as signal, and MB's side closes a positive loop through the rail, RR and MB, of gain T2, so the
gate break reads (T + T2) / (1 - T2). From the two readings T2 is 0.31 to 0.47 on the schematic and
0.40 to 0.71 on the R/C netlist, whose core rail adds its wiring to the header. The gate break
therefore reads the loop gain 3.5 to 5.8 dB high on the schematic and 4.8 to 11.2 dB high on the
R/C netlist, and the phase margin up to 7 degrees high. At the pair's output the loop gain is
close to the current ratio, because the pair's output resistance is far above that of Q3's side
(at typical, 27 C on the schematic, Tv is 92.5 dB and Ti 23.0 dB).

The script finds each cut by its nets, not by instance names, because the extraction renumbers the
devices and splits MA into two fingers. On the R/C netlist a terminal belongs to the net whose name
comes before ``__`` in its node, and the moved terminals join the cut at the net's main node. That
leaves out their wiring to it, 78 to 99 ohm for the three terminals of the pair on b3x
(``bin/pauro netres`` on the same extraction), which is negligible against the node's impedance. The
operating point is solved with KLU from the linearity bench's starting values for 27 or -40 C, and
at 125 C by gmin stepping. Each result line gives the supply current of its operating point, which
is the datasheet's supply current at its extremes (4.657 mA at fast, 125 C and 2.401 mA at slow,
-40 C on the R/C netlist).

The tables give both methods at the 15 points of the specification at VCC 1.5 V, run on the tree of
01a1667, with the schematic netlist from ``make netlist`` and the R/C netlist from ``signoff extract
signoff/lna_feedback.toml``, by ::

    for temp in -40 27 125; do
        for corner in typical slow fast slow_devices_fast_passives fast_devices_slow_passives; do
            sh design/mismatch/loop_gain.sh -m output,rb,gate $corner $temp NETLIST
        done
    done

The loop gain is read at 1 kHz.

.. csv-table:: Schematic netlist
   :header: "Corner", "Temperature (C)", "Injection: loop gain (dB)", "unity gain (MHz)", "phase margin (deg)", "Gate break: loop gain (dB)", "unity gain (MHz)", "phase margin (deg)"
   :widths: 28 10 11 10 10 11 10 10

   typical, -40, 24.3, 12.5, 73.1, 29.5, 12.4, 79.0
   slow, -40, 23.1, 10.0, 75.4, 28.0, 10.1, 80.9
   fast, -40, 25.1, 15.5, 71.4, 30.5, 15.3, 77.2
   slow_devices_fast_passives, -40, 22.7, 13.9, 74.0, 28.4, 13.8, 78.3
   fast_devices_slow_passives, -40, 25.5, 11.2, 72.9, 30.2, 11.2, 79.8
   typical, 27, 23.0, 11.8, 76.0, 28.0, 11.7, 79.6
   slow, 27, 21.3, 9.4, 78.7, 25.6, 9.4, 81.8
   fast, 27, 24.2, 14.8, 74.0, 29.8, 14.5, 77.5
   slow_devices_fast_passives, 27, 20.9, 13.0, 77.1, 25.9, 12.9, 79.3
   fast_devices_slow_passives, 27, 24.6, 10.7, 75.7, 29.3, 10.6, 80.1
   typical, 125, 21.2, 10.7, 79.1, 25.8, 10.7, 80.3
   slow, 125, 18.8, 8.4, 82.7, 22.2, 8.4, 83.4
   fast, 125, 22.9, 13.6, 76.6, 28.5, 13.4, 77.8
   slow_devices_fast_passives, 125, 18.3, 11.5, 81.1, 22.4, 11.5, 81.1
   fast_devices_slow_passives, 125, 23.4, 9.8, 78.6, 28.0, 9.8, 80.4

.. csv-table:: R/C netlist
   :header: "Corner", "Temperature (C)", "Injection: loop gain (dB)", "unity gain (MHz)", "phase margin (deg)", "Gate break: loop gain (dB)", "unity gain (MHz)", "phase margin (deg)"
   :widths: 28 10 11 10 10 11 10 10

   typical, -40, 25.0, 12.6, 66.3, 34.6, 12.8, 72.2
   slow, -40, 23.8, 10.2, 68.7, 31.8, 10.4, 74.1
   fast, -40, 25.9, 15.7, 64.6, 37.1, 15.8, 70.7
   slow_devices_fast_passives, -40, 23.4, 14.1, 67.7, 33.3, 14.1, 72.1
   fast_devices_slow_passives, -40, 26.3, 11.3, 65.7, 35.2, 11.5, 72.7
   typical, 27, 23.7, 12.0, 69.8, 32.2, 12.1, 73.7
   slow, 27, 21.9, 9.6, 72.7, 28.3, 9.7, 76.0
   fast, 27, 25.0, 15.1, 67.8, 35.7, 15.0, 71.8
   slow_devices_fast_passives, 27, 21.5, 13.2, 71.5, 29.3, 13.2, 73.8
   fast_devices_slow_passives, 27, 25.4, 10.9, 69.1, 33.8, 11.0, 73.9
   typical, 125, 21.8, 11.0, 74.0, 28.6, 11.0, 75.5
   slow, 125, 19.2, 8.5, 77.7, 24.0, 8.6, 78.7
   fast, 125, 23.6, 13.9, 71.4, 32.9, 13.7, 73.1
   slow_devices_fast_passives, 125, 18.8, 11.7, 76.5, 24.5, 11.7, 76.6
   fast_devices_slow_passives, 125, 24.0, 10.1, 73.0, 31.6, 10.1, 75.4

By injection, the loop gain is 18.3 to 25.5 dB on the schematic and 18.8 to 26.3 dB on the R/C
netlist, the unity-gain frequency 8.4 to 15.7 MHz, and above 100 MHz the loop gain stays below
-17 dB. The least phase margin is 64.6 degrees, at fast, -40 C on the R/C netlist, against 71.4
degrees on the schematic. The R/C netlist reads 4.6 to 7.2 degrees less than the schematic at every
point.

Two checks back the injection method. First, ``tests/mismatch_tools.test`` runs the script on a
linear stand-in (``tests/cases/loop_gain/standin.spice``) whose loop gain is known in closed form,
with a second, positive path like MB's. Its pair's output resistance equals that of the load, so Tv
and Ti each read about twice the loop gain, and a formula that used either alone would be 6 dB off.
The test holds the script's readings by both methods to the formula within 0.01 dB, 0.2 % in
frequency and 0.2 degree. Second, ``-m rb`` runs the same double injection at another point that every path passes, RB's end
at Q1's base. At typical, 27 C on the schematic it reads 23.04 dB, 11.43 MHz and 72.7 degrees,
against 23.04 dB, 11.80 MHz and 76.0 degrees at the pair's output. At all 30 points of the tables
the two cuts agree on the loop gain to 0.01 dB, while the cut at RB reads the unity-gain frequency 2
to 4 % lower and the phase margin 1.8 to 4.0 degrees lower. The loop gain of a circuit whose parts
pass signal both ways (RB, the RB3 chain) depends a little on where it is cut, so we take the lower
reading as the margin, which makes it 62.5 degrees at fast, -40 C on the R/C netlist.

Why the mirror alone could not
------------------------------

The kit's mismatch model draws one area error of 10 % (one sigma) for each npn13G2 instance,
whatever its Nx (``qarea = agauss(1, 0.1, 1)`` in the hbt mismatch library), and the area scales
every current of the device. ``sh design/mismatch/npn_sigma.sh 100`` biases devices of Nx=1, 4 and
10 at 0.78 V, about 70 uA per emitter, and finds a collector-current spread of 10.1 %, 10.7 % and
9.6 % over 100 seeds. More emitters in one device do not help, only more devices do.

A VBE mirror from n3 devices to n1 devices therefore spreads by 10 % times
sqrt(1/n3 + 1/n1). With Q3 as one device and Q1 as three, that is 11.5 %, and the mirror bench on the
schematic at typical, 27 C read a ratio of 0.777 to 1.189 (sigma 0.085) over the 30 seeds. Three
attempts within the old topology were run on the schematic netlist of 6b54476, at fast, 125 C for the
supply current and at slow, 125 C for S11. ``python3 design/mismatch/attempts.py`` writes their
netlists, and each was run with ``signoff sim build/mismatch/attempts.toml supply --schematic
--corner fast --at temp=125 --samples 30 -D schem=...``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - Supply current, fast, 125 C, 30 seeds
     - S11, slow, 125 C, 30 seeds
     - Result
   * - As built: Q3 one device, ratio 30
     - 4.067 to 5.158 mA, sigma 0.294, 1 above 5 mA
     - -12.89 to -11.09 dB, sigma 0.47
     - On the R/C netlist 3.89 to 5.17 mA (3 above) and -10.86 to -9.45 dB (6 above)
   * - Q3 as two devices, ratio 15, reference and RB3 chain rescaled
     - 3.960 to 5.049 mA, sigma 0.246, 3 above
     - -12.96 to -11.43 dB, sigma 0.39
     - The extra reference current (0.09 mA at fast, 125 C) eats what the tighter spread gains
   * - Q3 as three devices, ratio 10
     - 4.264 to 5.256 mA, sigma 0.243, 11 above
     - one sample fell into a dead state (0.39 mA, S21 -20.9 dB)
     - Rejected
   * - Q1 as six devices of Nx=5 and Q3 as two
     - 4.258 to 5.174 mA, sigma 0.258, 4 above
     - -13.29 to -11.49 dB, sigma 0.44
     - Q1's own instances barely help while Q3 is two devices

The loop replaces the spread of Q3 against Q1 by that of the reference, the copy of the PTAT current
on RR. That copy inherits the core's own spread, which comes from the area errors of QA and QB in
the delta VBE. So the core now has two QA devices and eight QB devices of Nx=4, at a ratio of 16
(RP grew from 15.0 to 19.9 um to keep the current), for a spread of 10 % times
sqrt(1/2 + 1/8) over ln 16, about 2.9 %, and the reference mirror (MNR, MNS) has 20 um by 2 um
devices.

Results
-------

The table compares the R/C-extracted block before the loop (``signoff sim`` on 6b54476 with the
four rows added) with the loop (``signoff run`` on the tree of ecdc328, and the same figures from
``.ci/run`` on a clean clone of fa8cc08). Each range is over the 30 fixed seeds of the row.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Row
     - Before the loop
     - With the loop
   * - Supply current at fast, 125 C (at most 5 mA)
     - 3.89 to 5.17 mA, sigma 0.31 mA, 3 seeds above 5 mA
     - 4.40 to 4.99 mA, sigma 0.12 mA
   * - S11 at slow, 125 C (at most -10 dB)
     - -10.86 to -9.45 dB, sigma 0.36 dB, 6 seeds above -10 dB
     - -11.22 to -10.04 dB, sigma 0.30 dB
   * - S21 at slow_devices_fast_passives, 125 C (at least 12 dB)
     - 12.15 to 13.43 dB, sigma 0.32 dB
     - 12.87 to 13.51 dB, sigma 0.16 dB
   * - NF at slow_devices_fast_passives, 125 C (at most 3.5 dB)
     - 2.63 to 3.11 dB, sigma 0.11 dB
     - 2.70 to 2.89 dB, sigma 0.05 dB

All four rows hold, but two of them with little margin: the worst seed of the supply current is
8 uA under its limit, because the nominal current at fast, 125 C rose from 4.54 to 4.66 mA with the
loop's devices and the core's ten transistors, and the worst seed of S11 is 0.04 dB inside its
limit. S11's spread hardly shrank, because at slow, 125 C S11 is set mostly by the input's
capacitance, and the kit's area error scales each Q1 device's junction capacitances along with its
currents. A one-off run on the schematic netlist at slow, 125 C, with the mismatch libraries
switched on one kind at a time (20 seeds each, script not kept), gave an S11 spread of 0.38 dB with
the npn13G2 errors alone, 0.06 dB with the resistors and capacitors alone and 0.06 dB with the MOS
devices alone. More Q1 instances would narrow it, at the cost of the layout around the RF input.

The ratio that the mirror bench prints, IC1 over 30 times the reference into Q3's collector node,
now spreads from 0.951 to 1.029 (sigma 0.019) over the 30 seeds at typical, 27 C on the schematic
netlist (``signoff sim signoff/lna_feedback.toml mirror --schematic --samples 30``), against 0.777 to
1.189 (sigma 0.085) before the loop, and from 0.977 to 1.012 over the corners.
