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
gain of about 25. By hand at typical, 27 C: 1 uA in each half of the pair gives gm = 27 uS, the RB3
chain 88 kohm, the divider from b3 to b1 through RB into Q1's r_pi about 0.59, and Q1 gm times RL
about 14, so the loop gain is about 20 (26 dB). ``sh design/mismatch/loop_gain.sh typical 27`` breaks
the loop at the pair's gate and measures 28.0 dB.

The loop's low-frequency pole is Q1's base node itself (RB and b3 against Cin and CF, which the
amplifier multiplies by about 13), so the loop needs no compensation capacitor. Over the 15 points
of the specification (``loop_gain.sh`` at each corner and temperature, on the schematic netlist)
the loop gain is 22.3 to 30.5 dB, the unity-gain frequency 8.5 to 15.3 MHz and the phase margin 77
to 83 degrees, and above 100 MHz the loop gain stays below -9 dB.

The pair compares voltages that the rail moves together, so the loop also removes most of the
supply's effect on Q1's current. Because RR and RL are both rppd and the reference is the PTAT
current, the target moves with the corners as the feed-forward path was meant to. It gives slightly
more current than the old mirror at the slow hot corners (2.50 mA at slow, 125 C, against 2.37 mA)
and the same at fast, 125 C (3.07 mA against 3.10 mA, schematic operating points).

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
