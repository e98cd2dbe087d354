Settling after power-up
=======================

Our own row ``settling_time`` asks the supply current to stay within 1 % of its operating point no
later than 1 us after the end of a VCC ramp, a PD release or a VCC dip. The startup bench measures it
for every case and prints the largest value.

Where the time goes
-------------------

After a long power-down, Q1's base (b1) starts near 0 V. The reference charges Cin and CF through RB,
the sense transistor QS then raises the enable, and the header's gate falls through the soft-start
resistor, so the core rail comes up 100 to 200 ns later. As the rail rises, the follower output e2
goes from 0 to about 0.35 V and pushes about 1.6 pC through CF into b1. That lifts b1 by about 10 mV
and Q1's current by up to 30 %, and the excess has to leave b1 again.

Without the bias loop (``doc/bias_mismatch.rst``), b1 saw RB and Q3's node, about 3.0 kohm, against
Cin and CF, and the amplifier multiplies CF by about 13, so the node held 76 pF. Its time constant
was 0.23 us at fast_devices_slow_passives, -40 C (0.17 us at typical, 27 C), and reaching 1 % took
3.5 to 4 of them: 1.53 us on the R/C netlist in the 10 us ramp with PD held and then released
(``signoff run`` of fce3770). Every branch that still moved by more than 0.1 % of the supply current
after the first microsecond followed that one pole (0.25 us in the transient, where Q1 runs 16 %
high), and only the header's gate, at 0.31 us and 0.11 %, had a time constant of its own. These
figures come from ``sh design/settling/settle.sh NETLIST fast_devices_slow_passives -40``, which runs
that case for 100 us past its event and tabulates every branch current, on the netlists of 6b54476.

The bias loop holds b1 through Q3's base with a loop gain of 20 to 30, so b1's resistance at low
frequency fell from 3.0 kohm to 153 ohm and its pole from 0.23 us to 7 ns (same run on the schematic
netlist of the loop). The charge that CF couples in now leaves within a few tens of ns, and the
slowest case settles in 0.61 us on the schematic netlist, limited by the soft start of the header's
gate.

On the R/C-extracted netlist (``signoff run`` in ``.ci/run`` on a clean clone of 10e7c7b, short
form of the startup bench, the same as on the tree of ecdc328) the row reads 0.25 us at its best
(fast, 125 C) and 0.66 us at its worst (slow, -40 C). The 10 us ramp with PD held and then released,
the slowest case before, now takes 0.60 us at fast_devices_slow_passives, -40 C. The full form of
the bench (``doc/startup.rst``) reads 0.651 us at its worst (slow, -40 C).

The slower drift
----------------

Earlier runs saw the supply current drift by about 1 % over several microseconds after a long
power-down, while every node voltage of the core stayed within 0.3 mV. It was the trapezoidal rule.
Run 100 us past the event with trapezoidal integration, the supply current alternates between two
values from one time point to the next (2.5069 and 2.5013 mA on the schematic netlist, in the
currents of the capacitors and device charges on VCC and PD), and the ringing does not die out. Its
mean is Gear's value to seven digits, and a tighter reltol (1e-4 for 1e-3) shrinks it from 2.77 uA to
0.35 uA. Under Gear the current is flat, and both netlists end within 0.0006 % of the ``.op``
solution, with every core node within 0.0033 mV of it, so the self-biased core returns to the same
operating point in a transient as in ``.op``. The benches use Gear.

Attempts before the bias loop
-----------------------------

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

The analysis of the slowest case also tried, with ideal switches on copies of the schematic, a faster
charge of b1 (it only moves the waveform earlier), a switch across RB alone (1.27 to 1.82 us, since
opening it leaves Q1's base-current drop to settle at the same pole) and switches across RB and the
RB3 chain together, released by the header's gate (0.67 us). The bias loop reaches the same figure
without a switch on the RF input.
