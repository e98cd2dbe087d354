Settling after power-up
=======================

Our own row ``settling_time`` asks the supply current to stay within 1 % of its operating point no
later than 1 us after the end of a VCC ramp, a PD release or a VCC dip. The startup bench measures it
for every case and prints the largest value. The row is not met yet and stands in ``signoff/pending``.

Where the time goes
-------------------

After a long power-down, Q1's base (b1) starts near 0 V. The reference current (about 68 uA) charges
Cin and CF through RB, which takes 200 to 300 ns. The sense transistor QS then raises the enable, and
the header's gate falls through the soft-start resistor, so the core rail comes up in another 100 to
200 ns. As the rail rises, the follower output e2 goes from 0 to about 0.33 V and pushes about 1.3 pC
through CF into b1. That lifts Q1's current by 10 to 25 % for a moment, and the excess decays with
RB times Cin plus CF's Miller capacitance (about 70 pF, so roughly 110 ns at typical and longer when
cold). Reaching 1 % takes four to five of these time constants.

A second, slower effect shows after a long power-down. The supply current drifts by about 1 % over
several microseconds while every node voltage of the core stays within 0.3 mV: upwards at the fast
corner, 27 C, where the follower's current grows, and downwards at slow_devices_fast_passives, -40 C,
on the C-only extracted netlist. The resistors' self-heating is off in the kit's rppd model (``sw_et=0``),
and the drift stays when the npn13G2 self-heating is switched off, so its cause is still open. On the
R/C netlist, whose transients use Gear integration, the drift no longer shows: the full form of the
startup bench ends every case within 0.001 % of the operating-point current at every corner. In one
case we ran both rules on the same R/C netlist (the 1 us VCC dip at slow_devices_fast_passives, -40 C,
extracted in the CI run of 27c3e33): the trapezoidal rule ended 0.36 % above the operating point and
read 1.02 us of settling, where Gear ended within 0.001 % and read 0.85 us. That points to the
trapezoidal rule as the drift's cause, but the C-only netlist was not run again to show it.

On the R/C-extracted netlist (``signoff run`` of fce3770 in ``.ci/run``, short form of the startup
bench) the row reads 0.60 us at its best (slow_devices_fast_passives, 125 C) and 1.53 us at
its worst (fast_devices_slow_passives, -40 C), where the 10 us ramp with PD held and then released is
the slowest case. The full form gives 1.535 us there (``doc/startup.rst``). With C-only
extraction (commit 0031832) the row read 0.76 us at best and 1.76 us at worst.

Attempts
--------

Each attempt was run with ``sh design/corners.sh startup`` on the schematic netlist. Figures are the
largest ``settle_us`` of the run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Attempt
     - Worst settle_us
     - Result
   * - Soft start through 400 kohm rhigh into the header's gate and 1 pF, header pull-up gated by vbias
     - 2.77 us at typical, 27 C (pd1u case; other corners not run)
     - The dead time before the header conducted was about 1 us.
   * - Soft start through 30 kohm and RB halved to 1.3 kohm
     - 0.96 us at typical, 27 C
     - Met at typical, but NF rose by 0.4 dB (3.35 dB at slow_devices_fast_passives, 125 C, before
       extraction), because RB loads the input through the drain capacitance of the reference mirror.
       Rejected to keep the NF row's margin.
   * - RB 2.6 kohm, soft-start resistor swept over 15, 30 and 60 kohm
     - 1.48, 1.15 and 1.27 us at typical, 27 C. Over all corners, 2.35 us with 15 kohm (fast, 27 C,
       10 us ramp with PD held) and 1.61 us with 30 kohm (fast_devices_slow_passives, -40 C)
     - 30 kohm is kept.

What is left to try is a way to charge b1 faster after a long power-down, or to hold RB's time
constant short only during the start, without a new load on the RF input.
