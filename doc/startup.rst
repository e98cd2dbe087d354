Start-up benches
================

The block must come up cleanly from every way a designer can power it: VCC ramps of 10 ns, 10 us and
10 ms with PD low, the same ramps with PD held high and then released, PD pulses of 10 ns, 100 ns and
1 us, VCC dips to 0 V of the same lengths, and partial dips from 1.5 V to 0.5 V for 1 us and 100 ns
and to 0.6 V for 1 us, with edges of 5 ns. Each case prints the largest collector-emitter voltage of
any npn13G2 (row ``vce_max``), the largest voltage across an sg13_lv device (row ``lv_voltage_startup``),
the settling time of the supply current to within 1 % of its operating point (row ``settling_time``) and
the supply current at the end of the run over the operating point (row ``settled_current``).

We keep two forms of the bench, because on the R/C-extracted netlist the long runs of all 15 corner
and temperature combinations take about 48 minutes on two cores, more than ``.ci/run`` may take in
all.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Cases
     - Use
   * - ``startup``
     - Every case above. Each case ends 1.5 us after its event, more than twice the slowest
       settling time, and the 10 ms ramp is replaced by a 100 us ramp with steps of at most 0.2 us,
       still slow against every settling time of the block. PD is held for 1 us and 11 us before its
       release. Every transient starts from VCC = 0. The PD pulses and VCC dips to 0 V follow the
       10 ns power-up in one transient, and the partial dips follow pdramp10n in another, each in a
       window of its own.
     - ``signoff run``, so CI, at every corner and temperature, about 1.5 minutes a run
   * - ``startup_full``
     - Every case above with runs of 5 to 20 us, and the 10 ms ramp as a transient with 0.5 us steps.
       PD is held for 5 us and 15 us before its release.
     - ``signoff sim signoff/lna_feedback.toml startup_full --at temp=-40,27,125``, outside CI, about
       6.3 minutes a run

No row reads ``startup_full``, so ``signoff run`` leaves it out and says so in a note.

A DC sweep of VCC stood in for the 10 ms ramp at first, but on two of the extractions we ran it
failed at VCC = 1.32 V (slow_devices_fast_passives, 125 C), most likely where the enable's positive
feedback folds the DC curve. Every extraction numbers the wire nodes afresh, and the numbering
decides such marginal cases. The same holds for one VCC dip (slow_devices_fast_passives, -40 C),
whose timestep collapsed until the truncation-error estimate was tightened (trtol 1 for ngspice's
7), so both benches integrate with Gear at trtol 1. They solve with KLU, about three times as fast
as the default solver. Its enabled operating points failed at some points of the corners,
temperatures and supplies with pivot thresholds up to 0.5, depending on the extraction, and at none
with 1 (``doc/crossings.rst``), while a transient at pivrel 1 takes about twice as long as at 0.01.
In the full form the operating points and the cases that start enabled run at pivrel 1, and the
cases that start from VCC = 0 at 0.1.

The short form avoids the enabled operating point in its transients. The 10 ns power-up runs on
for 12.7 us, and the three PD pulses and three dips follow it at 1.5, 3.012, 4.614, 7.116, 8.628 and
10.23 us, each at the start of a window that ends 1.5 us after the pulse or dip. The current is back
within 1e-6 of its operating point at the end of every window, so each pulse or dip starts from the
state that the enabled operating point gave when each case ran on its own. In the same way pdramp10n
runs on for 9.13 us, and its partial dips start at 2.5, 5.01 and 6.62 us. From VCC = 0 the operating point
is found at pivrel 0.01 on every extraction we tried, so all five transients run at 0.01. Only the
reference operating points, enabled and in power-down, run at pivrel 1. At 125 C the enabled one runs
without starting values, because from the 27 C values its gmin steps met a singular matrix at
fast_devices_slow_passives on one extraction.

The settling after pdramp10u's release needs steps of 5 ns or less: with the 10 ns steps that the
case used before, it read 22 ns late against a run at 2.5 ns. Its power-down ramp of 10 us needs no
such steps, and ngspice takes one largest step for a whole transient, so the bench holds the steps
short only after the release. A 25 MHz sine and cosine of 1 mV, each across a 1 pF capacitor of
its own, keep the truncation-error control at steps under 5 ns for the 1 us after the release, and
the case otherwise runs with steps of up to 0.1 us. pdramp10n does the same with steps of up to
50 ns, and its partial dips run with steps of up to 50 ns as well, because holding them under 5 ns
after each return made pdramp10n's transient half as long again. The 100 us ramp must not take
steps much longer than 0.2 us: at 0.5 us it left the PTAT core off at slow, 27 C, without any error
from ngspice, and the settled-current row caught it.

In the full form, the 10 ms ramp at fast_devices_slow_passives, 125 C lost its timestep at VCC =
0.98 V, where the header turns on and the core rail rises within 20 us, with either solver, either
trtol and the trapezoidal rule. That case alone runs at reltol 1e-4, since the same setting for the
whole deck failed the operating point at typical, 27 C.

Partial dips
------------

When VCC falls within a few ns, the soft-start capacitor XCSS and the header's own gate capacitance
pull the header's gate hg below GND, and XMCL clamps it near -0.4 V. After a dip to 0 V the core
rail has discharged and hg comes back about 1 V when VCC returns, so the header barely conducts
until the enable's pull-up XMHU turns it off. A dip to 0.4 to 0.7 V is harder. No sg13_hv PMOS
conducts at that supply, so XMHU cannot pull hg up, and the inverter that makes enb from en stays
in its enabled state. Without help, hg comes back at 0.5 to 0.7 V, about 0.9 V below VCC, so the
header is fully on, and the core rail and Q1's collector follow VCC within a few ns while Q1 has lost
its bias.

Two devices keep the header off through such a dip. XRENB (rhigh, about 300 kohm from VCC to enb)
raises enb to the dip level once en has fallen, whatever state the inverter was left in, and XMHN
(sg13_hv_nmos, 20/0.45 um, from VCC to hg with its gate on enb) then lifts hg to within an nmos
threshold of VCC. When VCC returns, enb follows it and XMHN holds hg near VCC until XMHU and the
normal soft start take over. In normal operation enb is at 0 V, XMHN is off and XRENB draws about
5 uA.
In power-down enb sits at VCC and XRENB draws nothing.

In ``.ci/run`` of b472b20 (R/C netlist) the three partial dips of the startup bench give, as the
worst over the 15 corner and temperature points and the crossing at slow, 125 C, 1.575 V:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - vce_max (V)
     - settle (us)
   * - 0.5 V for 1 us
     - 1.2935 (fast, 125 C)
     - 0.438 (slow, -40 C)
   * - 0.5 V for 100 ns
     - 1.2850 (fast, 125 C)
     - 0.348 (slow, -40 C)
   * - 0.6 V for 1 us
     - 1.2939 (fast, 125 C)
     - 0.436 (slow, -40 C)

Each is below the 1.3073 V of the 10 ns power-up at the same point, which is the enabled VCE at fast,
125 C. A wider set of partial dips ran outside CI on the extraction of f698738, in four transients built
like pdramp10n's (``design/settling/partial_dips.cir``, steps under 5 ns from each fall to 1.04 us
after its return): 0.3, 0.4 and 0.7 V for 1 us, 0.4, 0.6 and 0.7 V for 100 ns, 0.5 and 0.6 V for
300 ns, 0.5 and 0.6 V for 1 us with 20 ns edges, and 0.4 and 0.5 V for 30 ns, at every corner and at
-40, 27 and 125 C, with ``sh design/settling/dips.sh design/settling/partial_dips.cir NETLIST CORNER
TEMP``. The largest VCE of any npn13G2 in the 180 dip windows is 1.2973 V (fast, 125 C, 0.3 V for
1 us), below the 1.3074 V of the power-up in the same transients, and the supply current settles
within 0.430 us (slow, -40 C, same dip).

Dips shorter than about 25 ns with 1 ns edges are a different case. The header rightly stays on
through them, but Q1's base sags (from 0.844 to 0.762 V at slow, -40 C, 1.575 V on the schematic)
while the bias core has collapsed, and Q1's collector overshoots for about 2 ns when VCC returns. Five such dips (0.6 to
0.9 V for 10 and 15 ns, ``design/settling/short_dips.cir``) on the R/C netlist of f698738 reach
1.349 V at slow, -40 C and 1.343 V at fast, -40 C at 1.5 V. At 1.575 V, outside the
specification's supply, they reach 1.427 V at both corners (0.7 V for 15 ns), and
``signoff/pending`` lists that under the crossings study. We ran these dips on the R/C netlist only
at slow and fast, -40 C, where the thresholds are highest.

Settling against finer steps
----------------------------

The settling time is read on the time grid, and it depends on the steps more than any other figure
of the bench. We ran the short form of a32c1b3 and of e6f6640 on one R/C extraction of the layout,
which neither commit changed (``signoff run --only spec`` with ``extracted`` set to that netlist),
and the short form of a32c1b3 once more with its largest steps cut to 2.5 ns in every case but the
two slow ramps. The row ``settling_time`` then reads, in us:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Corner and temperature
     - a32c1b3
     - e6f6640
     - 2.5 ns steps
   * - typical, -40 C
     - 0.5308
     - 0.5186
     - 0.5169
   * - typical, 27 C
     - 0.4223
     - 0.4017
     - 0.3995
   * - slow, -40 C
     - 0.6624
     - 0.6467
     - 0.6429
   * - fast, -40 C
     - 0.4164
     - 0.4097
     - 0.4082
   * - fast, 27 C
     - 0.3366
     - 0.3303
     - 0.3146
   * - slow_devices_fast_passives, -40 C
     - 0.4562
     - 0.4507
     - 0.4485
   * - slow_devices_fast_passives, 27 C
     - 0.3754
     - 0.3546
     - 0.3561
   * - fast_devices_slow_passives, -40 C
     - 0.6013
     - 0.5900
     - 0.5881
   * - fast_devices_slow_passives, 27 C
     - 0.4797
     - 0.4487
     - 0.4469

These are the points where the two short forms differ by more than 5 ns; at the other six they
differ by 4.1 ns or less. The older form read pdramp10u with steps of 10 ns and was up to 33 ns late
against the fine run. The present form is within 4 ns of it except at fast, 27 C, where every case
with 5 ns steps reads 15 to 20 ns late, as it did before. With 1.25 ns steps pdramp10u moves by a
further 1.3 ns (typical, 27 C) and 1.5 ns (fast_devices_slow_passives, 27 C), so 2.5 ns is close to
converged. A late reading only makes the row harder to meet.

The partial dips run with steps of up to 50 ns. We ran pdramp10n's transient with its partial dips
on the R/C netlist of f698738 once as in the bench and once with every step under 1 ns, at typical,
27 C, slow, -40 C and fast, 125 C. The bench's vce_max is within 1.1 mV of the fine run in every case,
and its settling time reads 2 to 30 ns late at typical, 27 C and fast, 125 C and up to 46 ns late at
slow, -40 C (0.436 against 0.390 us for 0.6 V and 1 us).

Last run of the full form
-------------------------

The table below predates the present short form, whose cases share one transient and end 1.5 us
after their events; it compares the full form with the short form of 10e7c7b. The three partial dips
came into the full form later and have not been run in it.

The full form was run on 2026-12-25 with ``signoff sim signoff/lna_feedback.toml startup_full
--corner typical,fast,slow,fast_devices_slow_passives,slow_devices_fast_passives --at
temp=-40,27,125 --samples 0 -j 6``, on the layout of 06c91ba with the bench of dbbda71, which ran
every case at pivrel 0.1. The short form's figures are from ``signoff run`` in ``.ci/run`` on a clean
clone of 10e7c7b, on an extraction of its own. Every one of the 30 runs converged. The table gives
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
     - 1.3078 / 1.3076 (fast, 125 C)
     - 0.4520 / 0.4520
     - 0.638 / 0.644
     - 1.00000 / 1.00000
   * - ramp 10 us
     - 1.2253 / 1.2254 (slow devices fast passives, 125 C)
     - 0.4402 / 0.4402
     - 0.000 / 0.000
     - 1.00000 / 1.00000
   * - ramp 10 ms (short form: 100 us)
     - 1.1859 / 1.1859 (slow, -40 C)
     - 0.4401 / 0.4401
     - 0.000 / 0.000
     - 1.00000 / 1.00000
   * - PD held, ramp 10 ns
     - 1.3074 / 1.3074 (fast, 125 C)
     - 0.4520 / 0.4520
     - 0.646 / 0.646
     - 1.00000 / 1.00000
   * - PD held, ramp 10 us
     - 1.3076 / 1.3081 (fast, 125 C)
     - 0.4520 / 0.4520
     - 0.651 / 0.660
     - 1.00000 / 1.00000
   * - PD pulse 10 ns
     - 1.2805 / 1.2804 (fast, 27 C)
     - 0.4426 / 0.4427
     - 0.285 / 0.309
     - 1.00000 / 1.00000
   * - PD pulse 100 ns
     - 1.2901 / 1.2901 (fast, 125 C)
     - 0.4427 / 0.4427
     - 0.435 / 0.460
     - 1.00000 / 1.00000
   * - PD pulse 1 us
     - 1.2973 / 1.2972 (fast, 125 C)
     - 0.4538 / 0.4537
     - 0.602 / 0.609
     - 1.00000 / 1.00000
   * - VCC dip 10 ns
     - 1.2588 / 1.2587 (fast, 27 C)
     - 0.4427 / 0.4427
     - 0.197 / 0.218
     - 1.00000 / 1.00000
   * - VCC dip 100 ns
     - 1.2873 / 1.2872 (fast, 125 C)
     - 0.4427 / 0.4427
     - 0.336 / 0.336
     - 1.00000 / 1.00000
   * - VCC dip 1 us
     - 1.2932 / 1.2932 (fast, 125 C)
     - 0.4434 / 0.4433
     - 0.430 / 0.435
     - 1.00000 / 1.00000

The corner in the second column is where the full form's vce_max is largest. The settling maxima
are all at -40 C, and every lv_vmax maximum is at slow_devices_fast_passives, -40 C. The two forms
agree within 1 mV on voltage. The short form settles up to 25 ns later after a PD pulse or a VCC
dip, because there the event comes 0.2 us into the run instead of 1 us. So cutting each run at 2 us after its
event and replacing the 10 ms ramp by a 100 us ramp lose nothing that a row reads. The full form
holds ``vce_max`` (1.3078 V against 1.4 V), ``lv_voltage_startup`` (0.4538 V against 1.32 V),
``settled_current`` (1.00000 against 0.95) and ``settling_time`` (0.651 us against 1 us) at every
corner.

Run times were 5.2 to 7.2 minutes for the full form, with six runs at a time on eight cores, and
157 s on average for the short form in ``.ci/run``, with two runs on two cores while another CI run
and other simulations used the other six.

Two extractions of the same GDS number the wire nodes differently, so runs of the short form on
them can differ by a few ns in settling and 0.1 mV in voltage. Differences of that size in the
table say nothing about the two forms.

Both slow ramps settle before their end in every run, so their settling time reads 0.
