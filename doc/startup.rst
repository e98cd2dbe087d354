Start-up benches
================

The block must come up cleanly from every way a designer can power it: VCC ramps of 10 ns, 10 us and
10 ms with PD low, the same ramps with PD held high and then released, PD pulses of 10 ns, 100 ns and
1 us, and VCC dips to 0 V of the same lengths. Each case prints the largest collector-emitter voltage of
any npn13G2 (row ``vce_max``), the largest voltage across an sg13_lv device (row ``lv_voltage_startup``),
the settling time of the supply current to within 1 % of its operating point (row ``settling_time``) and
the supply current at the end of the run over the operating point (row ``settled_current``).

We keep two forms of the bench, because on the R/C-extracted netlist the long runs of all 15 corner
and temperature combinations take about 55 minutes on two cores, on top of the 47 minutes that
``.ci/run`` already takes.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Cases
     - Use
   * - ``startup``
     - Every case above. Each run ends about 3 us after its event, and the 10 ms ramp is replaced by a
       100 us ramp with steps of at most 0.1 us, still slow against every settling time of the block.
       PD is held for 1 us and 11 us before its release.
     - ``signoff run``, so CI, at every corner and temperature, about 2.3 minutes a run
   * - ``startup_full``
     - Every case above with runs of 5 to 20 us, and the 10 ms ramp as a transient with 0.5 us steps.
       PD is held for 5 us and 15 us before its release.
     - ``signoff sim signoff/lna_feedback.toml startup_full --at temp=-40,27,125``, outside CI, about
       7.5 minutes a run

No row reads ``startup_full``, so ``signoff run`` leaves it out and says so in a note.

A DC sweep of VCC stood in for the 10 ms ramp at first, but on two of the extractions we ran it
failed at VCC = 1.32 V (slow_devices_fast_passives, 125 C), most likely where the enable's positive
feedback folds the DC curve. Every extraction numbers the wire nodes afresh, and the numbering
decides such marginal cases. The same holds for one VCC dip (slow_devices_fast_passives, -40 C),
whose timestep collapsed until the truncation-error estimate was tightened (trtol 1 for ngspice's
7), so both benches integrate with Gear at trtol 1. They solve with KLU, about three times as fast
as the default solver. Its operating points failed at some points of the corners, temperatures and
supplies with pivot thresholds up to 0.5, depending on the extraction, and at none with 1
(``doc/crossings.rst``). The operating points and the cases that start enabled run at pivrel 1, and
the cases that start from VCC = 0 at 0.1, which is about 70 % faster.
In the full form, the 10 ms ramp at fast_devices_slow_passives, 125 C lost its timestep at VCC =
0.98 V, where the header turns on and the core rail rises within 20 us, with either solver, either
trtol and the trapezoidal rule. That case alone runs at reltol 1e-4, since the same setting for the
whole deck failed the operating point at typical, 27 C.

Last run of the full form
-------------------------

The full form was run at commit fce3770 (layout of b6d7895, benches of fce3770) with ``signoff sim
signoff/lna_feedback.toml startup_full -j 4 --at temp=-40,27,125``, at the five corners and three
temperatures. The short form's figures are from ``signoff run`` in ``.ci/run`` on a clean clone of
the same commit, on an extraction of its own. Every one of the 30 runs converged. The table gives
the worst value of each case over the 15 corner and temperature combinations.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Case
     - vce_max, full / short (V)
     - lv_vmax, full / short (V)
     - settle, full / short (us)
     - settled ratio, full / short
   * - ramp 10 ns
     - 1.3285 / 1.3285 (slow, -40 C)
     - 0.4662 / 0.4665
     - 1.524 / 1.524
     - 0.99999 / 0.99999
   * - ramp 10 us
     - 1.2009 / 1.2009 (slow, -40 C)
     - 0.4431 / 0.4431
     - 0.415 / 0.430
     - 0.99999 / 0.99999
   * - ramp 10 ms (short form: 100 us)
     - 1.2009 / 1.2009 (slow, -40 C)
     - 0.4431 / 0.4431
     - 0 / 0
     - 0.99999 / 0.99999
   * - PD held, ramp 10 ns
     - 1.3222 / 1.3222 (slow, -40 C)
     - 0.4664 / 0.4663
     - 1.527 / 1.530
     - 0.99999 / 0.99999
   * - PD held, ramp 10 us
     - 1.3223 / 1.3222 (slow, -40 C)
     - 0.4663 / 0.4664
     - 1.535 / 1.531
     - 0.99999 / 0.99999
   * - PD pulse 10 ns
     - 1.2778 / 1.2779 (fast, -40 C)
     - 0.4473 / 0.4472
     - 1.248 / 1.248
     - 0.99999 / 0.99999
   * - PD pulse 100 ns
     - 1.2778 / 1.2779 (fast, -40 C)
     - 0.4473 / 0.4472
     - 1.403 / 1.401
     - 0.99999 / 0.99999
   * - PD pulse 1 us
     - 1.2779 / 1.2779 (fast, -40 C)
     - 0.4641 / 0.4643
     - 1.525 / 1.523
     - 0.99999 / 0.99999
   * - VCC dip 10 ns
     - 1.2315 / 1.2317 (slow_devices_fast_passives, -40 C)
     - 0.4441 / 0.4441
     - 0.909 / 0.912
     - 0.99999 / 0.99999
   * - VCC dip 100 ns
     - 1.2376 / 1.2378 (slow, -40 C)
     - 0.4448 / 0.4449
     - 1.306 / 1.306
     - 0.99999 / 0.99999
   * - VCC dip 1 us
     - 1.2378 / 1.2380 (slow, -40 C)
     - 0.4624 / 0.4624
     - 1.385 / 1.384
     - 0.99999 / 0.99999

The corner in the second column is where vce_max is largest. Every settling maximum is at
fast_devices_slow_passives, -40 C, except that of the 10 ns VCC dip (typical, -40 C), and every
lv_vmax maximum is at slow_devices_fast_passives or fast, -40 C. The two forms agree within 15 ns on
settling and 0.3 mV on voltage, so cutting each run at 3 us and replacing the 10 ms ramp by a 100 us
ramp lose nothing that a row reads. The full form holds ``vce_max`` (1.3285 V against 1.4 V),
``lv_voltage_startup`` (0.4664 V against 1.32 V) and ``settled_current`` (0.99999 against 0.95) at
every corner. For ``settling_time`` it reads 1.535 us and the short form 1.531 us, against a limit
of 1 us (see ``doc/settling.rst``).

Two extractions of the same GDS number the wire nodes differently, and two runs of the short form on
them differed by up to 3 ns in settling and 0.1 mV in voltage. Differences of that size in the table
say nothing about the two forms.

Both slow ramps settle before their end in every run, so their settling time reads 0.
