Design review
=============

The plan of ``lna_feedback`` was reviewed before any design work, by working concrete cases through it at
the worst corner and recomputing its budgets. Every fault that could be shown with a failing case was fixed
in the plan. The table below keeps each fault with its severity, the fix, and the test or run that covers
it. The findings and the numbers behind them are given in full in *Design review of the Pauro plan*,
sections R1 to R12, the review of the block as built in its section B1, and the review of the bias
architecture and the repaired block in its sections C1 to C5.

A cover marked pending does not exist yet. Its key is the row that stands in ``signoff/pending`` until it
does, so CI prints it on every run. Keys of the form ``lna_feedback:spec:ROW`` are rows that ``signoff``
judges, and keys starting with ``pauro:`` are tests of our own.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The noise figure counted the source at the circuit temperature, not at 290 K. A matched 50 ohm
       series resistor read 3.01 dB at 125 C instead of 3.75 dB, and the hot corner of the plan was
       0.8 dB worse than budgeted.
     - high
     - Every NF refers to a 290 K source. The noise testbench has a noiseless source and termination
       (``noisy=0``) and prints 10 log10(1 + inoise^2 / (4 k 290 Rs)). The library and the sizing use the
       same definition.
     - ``tests/noise_method.test``: a matched 3 dB pad in place of the DUT must read 3.7409, 3.0000 and
       2.5531 dB at 125, 16.85 and -40 C within 0.02 dB. It runs on the case deck until the noise
       testbench is netlisted. The library against ``.noise`` at 125 and 16.85 C is pending
       (``pauro:twoport:nf_noise_crosscheck``).
   * - R2
     - With Q1 as one Nx=8 device, no point of a wide sweep met NF, S11, S21 and the supply current
       together at the slow corner and 125 C. Q1's base resistance alone used up the noise allowance.
     - high
     - Q1 is three Nx=10 devices (30 emitters). The NF row stays binding.
     - pending (``lna_feedback:spec:nf_band``, at slow and slow_devices_fast_passives, 125 C), and the
       attempts table of the sizing report (``pauro:sizing:attempts``)
   * - R3
     - A PTAT bias raises the current by 1.71 times from -40 to 125 C, more than the branch budgets
       allowed, and the reference core had no line. The sketch drew 5.14 mA at fast, 125 C with an rppd
       reference.
     - high
     - Each branch is budgeted at its own worst point (fast, 125 C, rppd bcs), with a line for the
       reference and a margin, which holds the 27 C total near 3.4 mA. The follower gets a flatter
       temperature coefficient. The real sg13_lv bias replaces the ideal sources.
     - pending (``lna_feedback:spec:supply_current`` at fast, 125 C, and
       ``lna_feedback:spec:supply_current_mismatch``)
   * - R4
     - On a 10 ns VCC ramp, Q1's collector follows VCC while its base is still charging through RB, and
       VCE reaches 1.50 V for up to 87 ns. Releasing PD repeats it at up to 1.55 V.
     - high
     - The RF core supply is soft-started from an internal enable that follows PD and the references, and
       rises only after Q1's base has settled (about 100 ns).
     - ``lna_feedback:spec:vce_max`` from the startup bench (10 ns and 10 us ramps, with PD held and
       released, PD pulses and VCC dips, and a 100 us ramp in place of the 10 ms ramp), every corner and
       temperature, extracted; the 10 ms ramp itself in ``startup_full``, outside CI
   * - R5
     - The gain budget left out slow transistors with fast passives, where RL and RF are both low. S21 fell
       to 11.45 dB there at 125 C.
     - medium
     - The bias current is set by the same rppd as RL, so IC times RL does not follow the sheet
       resistance. RF is chosen with S21 at res bcs and S11 at res wcs both in view.
     - pending (``lna_feedback:spec:s21_center`` at slow_devices_fast_passives and slow, 125 C)
   * - R6
     - A source given ``temp=16.85`` to hold it at 290 K makes the noise of 317 K in ngspice 45, because
       TNOM is added to it.
     - medium
     - No instance temperature on the source. The testbench uses ``noisy=0`` and the formula of R1.
     - ``tests/noise_method.test`` (the pad of R1). Agreement with ``sp``'s nf within 0.01 dB at 16.85 C
       is pending (``pauro:noise:sp_agreement``).
   * - R7
     - The output termination's own noise was counted. A matched 3 dB pad with a noisy 50 ohm load read
       7.08 dB at 125 C instead of 3.74 dB.
     - medium
     - The termination is noiseless (``noisy=0``), as a noise-figure meter removes its own noise.
     - ``tests/noise_method.test`` (the pad of R1)
   * - R8
     - Q1's base current through RB lowers its VBE, so the Q3 to Q1 ratio moves with beta, from 0.70 at
       wcs 125 C to 1.01 at bcs -40 C.
     - medium
     - A resistor of N times RB in Q3's base balances the base-current drops, which holds the ratio
       between 0.98 and 1.06.
     - ``lna_feedback:spec:mirror_ratio``: IC1/(N Iref) from the mirror bench, within 10 % at every
       corner and temperature. Iref counts the reference into Q3's collector node, base currents
       included, so Q3's base chain is made about 12 kohm longer than N RB to balance them. The
       extracted run of this row is pending (``tool:``), and ``tests/mirror_schematic.test`` holds it
       on the schematic netlist.
   * - R9
     - PD swings to 1.5 V, so an sg13_lv gate on PD or an off sg13_lv supply switch sees 1.5 V, while the
       thin oxide is characterised at 1.2 V (*SG13G2 Process Specification*). ``signoff`` does not check
       voltages across devices.
     - medium
     - The PD switches and the core supply switch are sg13_hv devices or stacked sg13_lv pairs. The current
       mirror stays sg13_lv. Our own row on the largest voltage across any sg13_lv device (1.32 V) is
       binding.
     - ``lna_feedback:spec:lv_voltage`` (supply bench, enabled and in power-down) and
       ``lna_feedback:spec:lv_voltage_startup`` (startup bench, every ramp, PD pulse and VCC dip)
   * - R10
     - Cutting Q1 to one emitter lowers the supply current, so that fault can never fail the current row.
     - low
     - The fault entries name ``spec:nf_band`` for the emitter count and ``spec:s21_center`` for the
       halved feedback resistor.
     - ``feedback_halved`` fault in ``signoff/lna_feedback.toml`` (S21 fell to 10.3 dB at
       slow_devices_fast_passives, 125 C, schematic) and ``emitter_count`` fault, which must fail
       ``nf_band`` (NF near 16 dB with one emitter, schematic).
   * - R11
     - In power-down an off series switch alone lets leakage hold the core rail at 1.49 V, so Q1 sits at
       VCE = 1.49 V for as long as PD is asserted.
     - high
     - In power-down the header is off and an sg13_hv_nmos pulls the core rail to GND.
     - ``lna_feedback:spec:vce_max`` over the power-down operating point and the power-down intervals
       of the startup bench. There is no fault for it: with the pull-down removed, the kit's models
       hold the rail at 0.37 V or less in power-down (fast, 125 C, schematic), because Q1 and Q2 leak
       more than the off header, so no row can fail without weakening the design.
   * - R12
     - ngspice's ``dec`` grid stops short of its end, so a 0.1 to 50 GHz sweep at 40 points a decade ends
       at 47.3 GHz and the top of the range was never evaluated.
     - low
     - The stability bench adds a point at exactly 50 GHz and takes the least value over both sweeps.
     - ``lna_feedback:spec:stability_sweep_start`` and ``lna_feedback:spec:stability_sweep_end`` hold the
       bench's first and last frequency to 0.1 and 50 GHz
   * - R13
     - The reference is a self-biased PTAT loop, which also has a zero-current state. If it stays there
       after power-up, the enable never comes, the core rail stays at GND, and every row still passes,
       because the RF rows come from an operating point and the transient rows see no stress. The first
       start-up circuit, a pull-down on nb switched off by QA's base voltage, did stay there after a
       10 ns ramp at fast, -40 C, because na held 0.6 V with no current through it.
     - high
     - The start-up senses the core's current, not a voltage. A small copy of the mirror (MKS) feeds a
       resistor (RKS), and an inverter of it drives an nmos that pulls nb to GND while the copy carries
       no current. The startup bench prints the least settled supply current after every ramp
       (10 ns, 10 us and 10 ms), PD release and VCC dip, over the operating-point current.
     - ``lna_feedback:spec:settled_current`` (at least 0.95, every corner and temperature; the 10 ms
       ramp replaced by a 100 us ramp in CI, and in ``startup_full`` outside it)
   * - R14
     - A short PD pulse or VCC dip can restart the core while Q1's base is still discharged. With the
       first soft start, a 100 ns PD pulse left Q1 at VCE = 1.49 V at typical, 27 C, because the header
       stayed on for 30 ns after PD while Q1's bias had already collapsed. A 100 ns VCC dip dragged the
       header's gate below GND through its own gate capacitance, so the header was fully on when VCC
       came back.
     - high
     - PD drives a strong pull-up on the header's gate through an inverter, so the header is off within
       a few ns, and a wide nmos discharges the core rail. The header is released only by the enable,
       which follows Q1's sensed base voltage (QS), so each PD release and each VCC dip, to 0 V or to a
       partial level, starts from a settled base. The enable also holds a pull-up on the header's gate
       and a pull-down on the core rail, and an nmos clamps the gate at about -0.5 V during a dip. Where
       a partial dip leaves no hv PMOS working, a resistor raises enb and an nmos lifts the gate (R30).
     - ``lna_feedback:spec:vce_max`` from PD pulses of 10 ns, 100 ns and 1 us, VCC dips to 0 V of the
       same lengths and partial dips to 0.5 V (1 us, 100 ns) and 0.6 V (1 us) in the startup bench
   * - R15
     - The block kept signoff's default extraction, which gives the wires no resistance. With R/C
       extraction S11 was -7.32 dB, S21 6.57 dB and NF 7.79 dB at typical, 27 C, because Q1's base
       reached the input capacitors through 146 ohm of single via cuts.
     - high
     - ``parasitics = "rc"`` for good. Every net that carries RF or supply current is drawn with via
       arrays and wide tracks, each net that an npn13G2 touches is labelled beside the device so that
       its main node sits there, and RP, RB and the core mirror's sources are wired by hand
       (``layout/README.md``). After the re-route, S11 is -12.27 dB, S21 14.17 dB and NF 2.04 dB at
       typical, 27 C, and the worst corners give -10.31, 12.91 and 2.85 dB (``signoff run`` of
       fce3770). The startup bench runs a short form at every corner in CI and the full form outside it
       (``doc/startup.rst``), because the full form takes about 10 minutes a run on the R/C netlist, so
       its 15 runs alone would take about 75 minutes on two cores.
     - every spec row of ``signoff run`` on the R/C netlist; ``bin/pauro netres`` with
       ``tests/netres.test``, and its table of the RF nets in ``layout/README.md``
   * - R16
     - ``signoff/pending`` did not name every part of the requirements that is not built: the two kit
       rules measured in a script of our own, the crossings study, and the next release's degenerated
       cascode with a modelled spiral and the mixer beside it. Once written, our script found the
       block failing both rules as the requirements word them: an npn13G2 collector 39.6 um from a
       contacted substrate tie (the kit's npn13G2 rings carry no contacts), and 0.225 um between the
       b1 column and Q1's emitter bars, both wider than 0.39 um over 1.6 um.
     - medium
     - ``layout/kit_rules.py`` measures LU.b and the space beside wide lines on Metal1 to Metal5 and
       TopMetal2, and CI runs it (``make kit-rules``). Contacted ties were added beside the sink row,
       the bias devices and the PTAT core, and the b1 column was narrowed by 15 nm; the worst N+
       point is now 13.9 um from a tie. The router keeps 0.6 um beside capacitor plates on Metal5,
       which the script caught when the new bias devices moved a route. The crossings study is
       recorded in ``doc/crossings.rst`` (R19), and the next release has pending rows.
     - ``make kit-rules`` with ``tests/kit_rules.test``; ``pauro:next:cascode`` and
       ``pauro:next:mixer`` (pending)
   * - R17
     - The mismatch rows ran only at typical, 27 C. At the corners that bind, the supply current
       reached 5.17 mA at fast, 125 C (3 of 30 seeds above 5 mA) and S11 -9.45 dB at slow, 125 C (6
       of 30 above -10 dB), R/C extracted, because the kit gives each npn13G2 instance its own 10 %
       area error whatever its Nx, so Q3 as one device against Q1 as three spread by about 11 %.
       More emitters in Q3 cannot help, and three attempts with more Q3 and Q1 instances
       (``doc/bias_mismatch.rst``) did not bring every seed inside the limit.
     - high
     - A bias loop holds Q1's drop on RL to a PTAT copy on a matched rppd chain, steering a current
       into Q3's base (loop gain 18 to 26 dB, phase margin 65 to 83 degrees at every corner by
       injection at the pair's output, R27), and the
       PTAT core has two QA and eight QB devices at 1:16. Our own rows run 30 seeds at fast, 125 C
       (supply current), slow, 125 C (S11) and slow_devices_fast_passives, 125 C (S21 and NF). All
       four hold on the R/C netlist, two of them with little margin (the worst seed of the supply current 8 uA under 5 mA, and of S11 0.04 dB inside -10 dB).
     - ``lna_feedback:spec:supply_current_mismatch_fast_hot``, ``s11_mismatch_slow_hot``,
       ``s21_mismatch_sdfp_hot`` and ``nf_mismatch_sdfp_hot``; ``design/mismatch/loop_gain.sh`` and
       ``tests/mismatch_tools.test``
   * - R18
     - The settling row stood at 1.53 us with a drift of its cause unknown. A run of the slowest
       case for 100 us past its event showed a single pole at Q1's base: RB and Q3's node (3.0 kohm)
       against Cin and CF multiplied by the amplifier's gain (76 pF), 0.23 us, which the charge that CF
       couples in when the rail rises has to leave through. The slow drift was the trapezoidal rule,
       whose supply current alternates from one time point to the next and does not die out; under
       Gear both netlists end on the ``.op`` solution.
     - high
     - The bias loop of R17 holds b1 at 153 ohm, so its pole fell to 7 ns. The settling row now reads
       0.66 us (slow, -40 C) at its worst on the R/C netlist.
     - ``lna_feedback:spec:settling_time``; ``design/settling/settle.sh`` with
       ``tests/settling.test``
   * - R19
     - The crossings study had run only on the C-extracted netlist of 2419a4b, before the bias
       loop. Redone on the R/C netlist, every row held at VCC 1.425 and 1.575 V over the five corners
       at -40 and 125 C (S11 -10.23 dB at slow, 125 C, 1.425 V, supply current 4.775 mA at fast,
       125 C, 1.575 V), but the startup bench failed its operating point at slow, 125 C, 1.575 V, and
       under mismatch the supply current reached 5.122 mA at fast, 125 C, 1.575 V (1 of 30 seeds) and
       S11 -9.67 dB at slow, 125 C, 1.425 V (5 of 30).
     - medium
     - KLU solves the startup benches' operating points, and the cases that start enabled, at pivot
       threshold 1, with which they converge at all 45 points of the corners, temperatures and
       supplies on two extractions (0.1 still failed one point on the second). Start-up at 1.575 V
       holds at fast and slow, -40 and 125 C (VCE at most 1.331 V). The two mismatch cases need a follower
       current that does not follow VCC and more S11 margin at the slow hot corner, and stay listed.
     - ``doc/crossings.rst``; ``lna_feedback:spec:vce_max_high_supply``;
       ``pauro:crossings:supply_mismatch_fast_hot_1v575`` and
       ``pauro:crossings:s11_mismatch_slow_hot_1v425`` (pending)
   * - R20
     - The vce_max row saw only start-up and power-down, with no signal. With a 2.44 GHz CW input of
       -10 dBm, the largest a Bluetooth Low Energy receiver must survive, Q1 cuts off on the input's
       negative peaks and its collector rises to the core rail. On the R/C netlist of 08fb9b7 Q1's
       VCE reaches 1.427 V (slow, 125 C) to 1.482 V (fast, -40 C), above 1.4 V at every corner and
       temperature. The limit holds up to about -21 dBm at -40 C.
     - high
     - Not fixed. The ``cw_input`` bench and our row ``vce_max_cw`` at every corner and temperature
       measure it, and the datasheet states the largest input. Seven clamps on c1
       (``doc/cw_input.rst``) either rose above 1.4 V over a microsecond of input, cost up to
       0.65 dB of S11 at slow, 125 C, or spread to 1.42 V over the corners. A core rail held near
       1.3 V or a cascode on Q1, with the follower resized for the headroom, is the fix.
     - ``lna_feedback:spec:vce_max_cw`` (pending); ``cw_input-*`` in ``tests/bench_measure.test``;
       ``design/clamp`` with ``tests/clamp_study.test``
   * - R21
     - The stretch row iip3 had no bench. On the R/C netlist of 2ed2f55 two tones of -45 dBm at 2.40
       and 2.48 GHz give IIP3 from -23.7 dBm (fast_devices_slow_passives, -40 C) to -20.0 dBm, and one
       tone an input 1 dB compression point of -33.6 to -29.6 dBm, because the follower's class-A sink
       of about 1 mA is all the peak current it can take from the load.
     - medium
     - The ``linearity`` bench runs at the five corners, with the tone level, the window and the fit
       in ``doc/linearity.rst``, and a hand calculation from the follower's current and the loop
       gain within about 2 dB. -5 dBm would need about three times the follower's current, beyond the
       5 mA supply row; three recorded attempts reached -20.2 dBm at best at the worst corner.
     - ``pauro:stretch:iip3`` (pending); ``linearity-*`` in ``tests/bench_measure.test``
   * - R22
     - PD drove the rail switches directly, so the block turned off between 0.09 and 0.39 VCC over
       the corners and supplies on the R/C netlist of 2ed2f55, and its current moved by up to 43 %
       below that, while the README calls PD a 0 or VCC input.
     - high
     - A second sg13_hv inverter (XMIPB, XMINB) drives the core and bias switches. Our rows at 45
       points (five corners, three temperatures, VCC 1.425, 1.5 and 1.575 V) hold both thresholds
       between 0.3 and 0.7 VCC and the current within 1 % up to 0.3 VCC; on the R/C netlist of 08fb9b7
       the thresholds lie between 0.456 and 0.505 VCC and the current moves by at most 1.6e-4.
     - ``pd_threshold_*`` and ``pd_current_flat*``; ``pd-*`` in ``tests/bench_measure.test``;
       ``doc/pd_input.rst``
   * - R23
     - RFOUT was called a 50 ohm output, but no row judged S22, which reached -9.96 dB at fast, -40 C
       on the R/C netlist of 2ed2f55. Below the specified sweep, mu and mu' dipped just under 1
       between 35 and 56 MHz at four points.
     - medium
     - RSER from 0.59 to 0.75 um and our row ``s22_band``: -10.81 dB at worst on the R/C netlist of
       08fb9b7, for 0.2 dB of S21 (``doc/output_match.rst``). The stability bench sweeps 1 to 100 MHz as
       well and the datasheet gives the least mu there.
     - ``s22_band``; ``zout-*`` and ``stability-3.*`` in ``tests/bench_measure.test``

   * - R24
     - CI had no time left on two cores. A clean clone of a32c1b3 under ``taskset -c 0,1``, with the
       other cores busy, spent 3335 s in the spec stage and was stopped at 58 minutes; about 110
       minutes of simulation, 42 of them in the startup bench. Most short runs were operating points
       on the R/C netlist: at -40 C Newton failed from the 27 C starting values, and at 125 C every
       start fails, so both fell back to some 300 to 1000 iterations of gmin stepping with the
       default solver.
     - high
     - Nothing was dropped. The sparam, noise, stability, supply, mirror and cw_input benches start
       from the -40 C values, from which Newton converges at -40 and 27 C in 13 to 16 iterations.
       Every bench except noise, which ngspice refuses to run under it, solves with KLU, five times
       as fast a Newton iteration, at pivot threshold 1 at 125 C, where gmin stepping under a lower
       threshold met singular matrices on some extractions, and 0.01 elsewhere. Noise sweeps 18
       points, which find the same largest NF. The startup bench runs every transient from VCC = 0,
       puts the PD pulses and dips into the power-up transient, ends each case 1.5 us after its
       event, and holds the steps under 5 ns only after the PD releases of pdramp10n and pdramp10u.
       pd_threshold steps gmin at 125 C. The tests run beside signoff's first steps, and the one
       startup run of ``vce_max_high_supply`` starts before our rows' short runs. A clean clone of
       39f7421 took 34 min 7 s under ``taskset -c 0,1`` beside a second one on two other cores.
     - The timing in the README, section Getting started; every row on every run, whose figures
       on one extraction moved by at most 0.4 mV, 0.5 mV and 1e-5 relative, and settling by up to
       31 ns towards runs with steps of 2.5 ns and 1.25 ns (``doc/startup.rst``)
   * - R25
     - S22 at the supply crossing had not been run. At fast, -40 C and 1.575 V it reads -10.36 dB
       without mismatch on the R/C netlist of a32c1b3, 0.45 dB worse than at 1.5 V.
     - medium
     - Run under mismatch: 30 fixed seeds at fast, -40 C, 1.575 V stay under -10 dB, the worst at
       -10.03 dB (seed 27, mean -10.41 dB, sigma 0.17 dB), and a second draw of 30 seeds at
       -10.13 dB. No sample misses, so no row is added; the margin is only 2.4 sigma, and a longer
       RSER would buy it back at about 0.12 dB of S21 per 0.1 um.
     - ``doc/crossings.rst``, section Output match at the supply edges
   * - R26
     - A -10 dBm input at 2.44 GHz raises the supply current, because Q1's base-emitter junction
       rectifies it and the bias loop runs out of range. On the schematic at fast, 125 C it rose from
       4.643 to 5.067 mA at 1.5 V and to 5.202 mA at 1.575 V, and at -40 C by 17 to 20 %.
     - medium
     - Measured on the R/C netlist at every corner by the bench ``cw_input_full`` (outside CI): at
       fast, 125 C the current goes from 4.657 mA without signal to 5.044 mA under the input (5.173
       mA at 1.575 V), a rise of 8.3 to 9.4 % at 125 C, 12.0 to 12.9 % at 27 C and 14.5 to 15.9 % at
       -40 C. About half of the rise at 125 C is in the follower's sink, whose drain the follower
       pulls up. The specification's supply row is the current without signal and still holds; the
       datasheet gives the current under the largest input beside it, above 5 mA at fast, 125 C.
     - ``cw_input_full``, ``doc/cw_current.csv`` from ``scripts/cw_current.tcl``, ``doc/cw_input.rst``;
       ``tests/cw_current.test``, ``tests/cw_windows.test``
   * - R27
     - The bias loop's phase margin was measured by breaking MA's gate, which leaves a second,
       positive path closed through the core rail, RR and MB, and the script did not run on the R/C
       netlist. Injection at the pair's output, which opens both paths, reads 64.6 degrees at fast,
       -40 C on the R/C netlist, against 77 to 83 degrees in the document.
     - low
     - ``design/mismatch/loop_gain.sh`` finds its cuts by their nets and runs on the schematic and
       the R/C netlist, by Middlebrook's double injection at the pair's output (and at RB's end) as
       well as by the old break. Over the 15 points the loop gain is 18.3 to 26.3 dB and the phase
       margin 64.6 to 82.7 degrees by injection; the gate break reads up to 7 degrees and 11 dB
       high. Both methods are side by side in Bias matching, section Loop gain and phase margin.
     - ``design/mismatch/loop_gain.sh`` with ``tests/mismatch_tools.test``
   * - R28
     - The linearity bench steps its single tone every 2.05 ns, long before the shift of e2 and b1
       under a large tone has settled (tens of ns at -30 dBm), so its ``p1db_dbm`` reads high. On the
       R/C netlist of a32c1b3 the bench gives -31.58 dBm at typical, 27 C and levels held for 200 ns
       give -31.90 dBm.
     - low
     - The bench keeps its stepped tone, which keeps its run inside CI's time. Each level is run
       alone for 200 ns outside CI; the settled point is 0.25 to 0.33 dB below the bench's at the
       five corners, and doc/linearity.rst and the datasheet give it beside the bench's figure. The
       datasheet generator refuses the settled table once the bench's figure on the run it reads has
       moved by more than 0.05 dB from the one beside it.
     - ``design/linearity/settled.tcl`` and ``design/linearity/settled.csv``;
       ``tests/linearity_settled.test``, ``datasheet-8.*`` in ``tests/datasheet.test``
   * - R29
     - The README blamed the kit's HICUM models for the NaN temperature at 125 C. The kit's npn13G2
       is ngspice's built-in VBIC model (level 9 in the kit's HBT library).
     - low
     - The message comes from VBIC's self-heating limiter. A single npn13G2 at a fixed bias fails its
       first Newton solve above about 62 C (60 C converges in 10 iterations, 65 C does not) and
       prints the message; with self-heating off (selft=0) it still fails, without the message. The
       README and the benches' comments say so.
     - README, section Sign-off
   * - R30
     - A 1 us VCC dip to 0.6 V returned with the header on and Q1 unbiased: VCE 1.486 V at slow,
       -40 C.
     - medium
     - XRENB (300 kohm, VCC to enb) and XMHN (nmos, VCC to hg, gate enb)
     - the startup bench's partial dips

Later work that changes the architecture gets the same review, and each fault found adds a row with the
next number.
