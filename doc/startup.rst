Start-up benches
================

The block must come up cleanly from every way a designer can power it: VCC ramps of 10 ns, 10 us and
10 ms with PD low, the same ramps with PD held high and then released, PD pulses of 10 ns, 100 ns and
1 us, and VCC dips to 0 V of the same lengths. Each case prints the largest collector-emitter voltage of
any npn13G2 (row ``vce_max``), the largest voltage across an sg13_lv device (row ``lv_voltage_startup``),
the settling time of the supply current to within 1 % of its operating point (row ``settling_time``) and
the supply current at the end of the run over the operating point (row ``settled_current``).

We keep two forms of the bench, because on the R/C-extracted netlist the long runs would take about
30 of CI's 60 minutes on two cores.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Cases
     - Use
   * - ``startup``
     - Every case above. Each transient ends about 3 us after its event, and the 10 ms ramp is taken as
       a quasi-static DC sweep of VCC from 0 V in 10 mV steps, each point starting from the one before.
       PD is held for 1 us and 11 us before its release.
     - ``signoff run``, so CI, at every corner and temperature, about 1 minute a run
   * - ``startup_full``
     - Every case above with runs of 5 to 20 us, and the 10 ms ramp as a transient with 0.5 us steps.
       PD is held for 5 us and 15 us before its release.
     - ``signoff sim signoff/lna_feedback.toml startup_full --at temp=-40,27,125``, outside CI, about
       5 minutes a run

No row reads ``startup_full``, so ``signoff run`` leaves it out and says so in a note.

Last run of the full form
-------------------------

The full form was run on the R/C netlist of commit b6d7895 (the layout re-routed for R/C extraction)
with ``signoff sim signoff/lna_feedback.toml startup_full -j 6 --at temp=-40,27,125``, at the five
corners and three temperatures. The short form's figures are from ``signoff run`` in ``.ci/run`` on a
clean clone of cb66a9b, which has the same layout and startup benches. Every one of the 30 runs
converged. The table gives the worst value of each case over the 15 corner
and temperature combinations.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Case
     - vce_max, full / short (V)
     - lv_vmax, full / short (V)
     - settle, full / short (us)
     - settled ratio, full / short
   * - ramp 10 ns
     - 1.3289 / 1.3292 (slow, -40 C)
     - 0.4628 / 0.4628
     - 1.525 / 1.527
     - 0.99999 / 0.99999
   * - ramp 10 us
     - 1.2009 / 1.2009 (slow, -40 C)
     - 0.4431 / 0.4431
     - 0.415 / 0.430
     - 0.99999 / 0.99999
   * - ramp 10 ms
     - 1.2009 / 1.2009 (slow, -40 C)
     - 0.4431 / 0.4431
     - 0 / not measured
     - 0.99999 / 0.99997
   * - PD held, ramp 10 ns
     - 1.3291 / 1.3291 (slow_devices_fast_passives, -40 C)
     - 0.4641 / 0.4641
     - 1.529 / 1.529
     - 0.99999 / 0.99999
   * - PD held, ramp 10 us
     - 1.3291 / 1.3291 (slow_devices_fast_passives, -40 C)
     - 0.4641 / 0.4641
     - 1.538 / 1.538
     - 0.99999 / 0.99999
   * - PD pulse 10 ns
     - 1.2777 / 1.2767 (fast, -40 C)
     - 0.4457 / 0.4458
     - 1.249 / 1.249
     - 0.99999 / 0.99999
   * - PD pulse 100 ns
     - 1.2777 / 1.2767 (fast, -40 C)
     - 0.4457 / 0.4458
     - 1.401 / 1.402
     - 0.99999 / 0.99999
   * - PD pulse 1 us
     - 1.2777 / 1.2767 (fast, -40 C)
     - 0.4583 / 0.4591
     - 1.526 / 1.527
     - 0.99999 / 0.99999
   * - VCC dip 10 ns
     - 1.2321 / 1.2326 (slow_devices_fast_passives, -40 C)
     - 0.4441 / 0.4442
     - 0.978 / 0.994
     - 0.99999 / 0.99999
   * - VCC dip 100 ns
     - 1.2376 / 1.2378 (slow, -40 C)
     - 0.4441 / 0.4441
     - 1.306 / 1.307
     - 0.99999 / 0.99999
   * - VCC dip 1 us
     - 1.2378 / 1.2380 (slow, -40 C)
     - 0.4556 / 0.4590
     - 1.390 / 1.388
     - 0.99999 / 0.99999

The corner in the second column is where vce_max is largest. Every settling maximum is at
fast_devices_slow_passives, -40 C, and every lv_vmax maximum at slow_devices_fast_passives or fast,
-40 C. The two forms agree within 16 ns on settling, 1 mV on vce_max and 3.4 mV on lv_vmax, so the
short form's cut at 3 us and its quasi-static sweep lose nothing that a row reads. The full form
holds ``vce_max`` (1.3291 V against 1.4 V), ``lv_voltage_startup`` (0.4641 V against 1.32 V) and
``settled_current`` (0.99999 against 0.95) at every corner. For ``settling_time`` it reads the same
1.538 us as the short form, against a limit of 1 us (see ``doc/settling.rst``).

Two extractions of the same GDS name the wire nodes differently, and two runs of the short form on
them differed by up to 3 ns in settling and 0.1 mV in voltage. Differences of that size in the table
say nothing about the two forms.

The 10 ms ramp settles before its end in every run, so its settling time reads 0. The short form
prints no settling time for it, because a DC sweep has none.
