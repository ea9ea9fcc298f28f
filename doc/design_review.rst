Design review
=============

The plan for the library and its first integrator was read, together with the
requirements and the locked specification, by reviewers who had no part in
writing the plan. They worked by reading, hand calculation and short ngspice
runs of single devices and simple models. Nothing was extracted, so you should
treat every number below as an estimate until the benches confirm it. The plan
was changed as each fix says. Two further cases, R17 and R18, were found later
by reading the plan and the specification, without simulation.

The layout primitives (guard ring, mirror, common-centroid pair, switch strip,
MIM array and res_high_po array), the SOA unit and array and the bias
generator are built so far. Rows S1 to S3 come from the review of the plan's
second pass after the first SOA array, rows R38 to R44 from an
independent review of the bias generator's plan, made before its layout, and
rows R45 to R51 from an independent review of the array's second layout in
its first drawing (attempt F of :doc:`soa`), with the extracted array. The
final drawing (attempt K) changed the Miller switch on those findings and was
not put through a second independent review.
For every other part the table names the specification row or the planned
test that will cover the finding, and marks it not built yet. A row
is named by configuration, check and row, so ``integrator1:spec:phase_margin``
is the phase_margin row of the integrator1 configuration.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - The tail PMOS of an off unit leaks through the input pair, which stays
       on, into gates held at VSS. At ff and 1.32 V this gave 1.3 to 2.8 uA
       for the array, above the specification's 1 uA off-current limit.
     - serious
     - Every PMOS that is off with VDDA on its source has L of 1 um or more,
       or an off device in series. The off-current budget at ff and 1.32 V
       closes near 0.4 uA.
     - ``integrator1:spec:array_off_current`` at ff and 1.32 V, with VOUT and
       VG held at their levels in use. Not built yet. The switch strip refuses
       a PMOS under 1 um of L that holds VDDA while the unit is off, following
       the supply through conducting switches
       (``tests/test_strip.py::test_short_pmos_on_a_pulled_up_net_is_refused``,
       ``test_supply_is_followed_through_switches``), and the stretch row
       ``switch_off_pass`` of ``signoff/prims.toml`` measured the pass
       switch's off current at 0.318 nA at ff and 1.32 V (run of 2026-12-20).
       ``tests/test_soa_circuit.py::test_unit_meets_r1`` and
       ``test_array_meets_r1`` hold the rule on the flattened SOA netlists, and
       ``integrator1:spec:array_off_current`` is met on the extracted array,
       0.447 to 0.492 uA at ff for the final unit (``signoff sim`` of the leak
       bench, 2026-12-20). The budget of ``make budget`` splits it by path.
   * - R2
     - With one unit on, the 30 off units still load VOUT with 0.45 to
       0.8 pF. At a gm2 of 0.45 mS the margin drops to 46 to 53 degrees,
       below the specification's 55 degree phase-margin limit.
     - serious
     - The second-stage gm is raised to 0.7 to 0.9 mS for that load at ff
       with low C. The nulling resistor is res_high_po with a small series
       switch, because a transmission gate moves from 85 kOhm to 3.5 kOhm
       over the corners.
     - ``integrator1:spec:phase_margin`` at every unit count from 1 to 31,
       with the off units in place, is met on the extracted array: 58.4
       degrees at worst (ff, 1.32 V, one unit; ``signoff sim`` of the loop
       bench, 2026-12-20). The extracted load is far above this finding's
       estimate (R33).
   * - R3
     - Off capacitor bits tied to VCM hang 7.7 pF (tt) to 9.8 pF (ss)
       between VOUT and VCM at the UMTS code. With one unit on, the block's
       margin falls to about 26 degrees.
     - serious
     - The top node of an off bit is switched to VOUT, so the bit is shorted
       and loads nothing.
     - A planned block-level phase-margin check at the lowest codes and unit
       counts, at ss and ff. Not built yet.
   * - R4
     - At ss the Miller capacitor is 13.4 percent high and the generator's gm
       falls with the 13.8 percent higher R, which brings a 45 MHz design to
       about 35 MHz. With VCM at mid-supply the tail also keeps only 0.11 V
       and loses half its current.
     - serious
     - The design aims at gm1/Cc near 55 MHz at nominal R and C, with VCM near
       0.4 V and a long, wide tail. The bias generator is a constant-gm beta
       multiplier at the pair's inversion coefficient, with a copy of the
       tail and a pair half in its output stack (:doc:`bias`).
     - ``integrator1:spec:gbw`` at ss and 1.08 V, against the specification's
       40 MHz limit, still misses: 30.2 MHz on the extracted generator and
       array (``signoff sim -j 5 signoff/integrator1.toml loop leak op bias
       --out build/after``, 2026-12-20), 19.0 MHz on the first array's 1/R^2
       bench bias. ``scripts/spread.py`` prints the spread of the 8-unit GBW
       on every sign-off. See R33 for why Cc cannot come down.
   * - R5
     - A 1 um CMOS capacitor switch at VG = 0.54 V measured 178 kOhm at ss and
       1.08 V. At the UMTS code its time constant reaches 57 percent of the
       clock period and puts a pole at 115 MHz inside the loop.
     - serious
     - VCM near 0.4 V gives the NMOS about 0.68 V of drive, about 18 kOhm for
       1 um at ss. The switches are not widened, because that would put 5 pF
       on VG and halve the feedback factor.
     - A planned check of the switch time constant and the feedback factor
       against the clock period at ss and 1.08 V. Not built yet.
   * - R6
     - A metal 4 lead over the VOUT metal 3 adds about 0.17 fF per um. A
       centred LSB 36 to 45 um from its switch gains 7 to 8.6 percent, beyond
       the specification's 2 percent ratio limit.
     - serious
     - Every unit cell carries the same top-plate stub, and wiring per bit
       follows its unit count. The small bits sit beside their switches, no
       lead crosses VOUT metal, and the weight is measured as the
       transcapacitance from VOUT to VG.
     - ``prims:spec:cap_array_ratio``, met with 0.68 % at worst (ff) on the
       extracted 7-bit array (``signoff run signoff/prims.toml``, 2026-12-20);
       ``tests/test_mim_array.py::test_top_metal_over_bottom_plate_follows_unit_count``
       and ``test_small_bits_beside_the_ports`` hold the drawing rules.
       ``integrator1:spec:cap_ratio`` is not built yet.
   * - R7
     - Only the VBP pass switch lies in series with a wake path, and a
       minimum-width switch has no drawable quarter. The quarter-width fault
       would stop on a model error, which is not a catch.
     - serious
     - Every power-down switch has four or more fingers of 0.42 um or wider,
       and the patch removes three of the four. Switches are sized from
       on-resistance, charge kick and off current. If the quarter-width copy
       still meets wake, it stays a listed miss with both times.
     - ``tests/test_strip.py::test_bad_switch_is_refused`` and
       ``test_smallest_switch_is_drawn`` hold every switch at four or more
       fingers of 0.42 um or wider. The quarter-width fault entry on
       ``integrator1:spec:wake`` is not built yet. The strip's figures at the
       stand-in levels put the quarter-width pass switch near 86 kOhm, about
       10 ns with the VBP load, so it will probably not fail the 500 ns wake
       row alone. At the VBP of bias_gen it starts higher (R52).
   * - R8
     - When all 31 units wake they dump 0.5 to 2.2 pC on VBP, which would
       take 100 to 440 pF to hold within 5 mV. A lossy-integrator testbench
       with R_f = R_int1 at the GSM code alone needs about 226 ns to settle.
     - serious
     - VBP is driven from a low-impedance buffer, and the wake budget is kept
       term by term for 1, 8 and 31 units. The wake time is read against a
       twin run with the array always on.
     - ``integrator1:spec:wake`` at 1, 8 and 31 units. Not built yet.
   * - R9
     - The loop bench is 279 runs, the other rows about 150 and the faults
       about 315 more. At 9 to 16 s per loop run and about 88 s per wake
       transient this comes to about 200 CPU minutes, far beyond 60 minutes
       on two cores.
     - serious
     - The CI budget is kept in CPU minutes from runs on the first extracted
       array. Runs are kept short without dropping a point (a committed
       .nodeset, about 30 AC points, step-bounded transients).
     - A whole CI run timed on two cores before each bench is added. On
       Magic's extraction a loop run took about 25 s, nearly all of it spent
       reading the netlist. On the merged netlist (R32) it takes about 2 s,
       and the loop bench's 315 runs took 10.9 CPU minutes (user and system)
       for the first-pass unit (``signoff sim -j 2``, 5 min 45 s on two
       cores, 2026-12-20). For the final unit the loop, leak and op benches
       (315 loop runs, 27 of the own swing row and 18 others) took 16.3 CPU
       minutes (``signoff sim -j 4``, 4 min 32 s). The loop bench is now in
       ``signoff/integrator1.toml``. A whole ``.ci/run`` on a fresh clone on
       two cores took 16 min 51 s with the loop bench and the lvs fault entry,
       and 33 min 52 s with the dc_gain fault entry as well (2026-12-20),
       against 24 min 42 s before the loop bench under heavier load. With the
       bias generator in every bench, a loop run takes about 4.8 s (median of
       the 306 runs in CI on 2026-12-21, with other simulations running), and
       pytest runs on two workers (9 min 44 s in that run). With the array's
       second layout (3,868 fingers) a whole ``.ci/run`` on a fresh clone on
       two cores took 31 min 37 s (2026-12-21, at commit d511d61): pytest
       4 min 43 s, the integrator's spec check 783 s and its faults check
       721 s, against 61 min 25 s with the first layout's 6,556 fingers.
   * - R10
     - VBP is referenced to VDDB while the unit sources sit on VDDA. A 7 mV
       drop on VDDA with 31 units on costs about 8 percent of the unit
       current.
     - minor
     - VDDA and VDDB are joined in use and kept apart only for the leak
       bench. The generator has no reservoir on VBP, because one slows the
       wake (R40). The independent review measured 9 to 10 percent of tail
       current per 10 mV between VDDA and VDDB (R42).
     - LVS of ``integrator1`` holds VDDA and VDDB on one net at the block's
       pins. Not built yet.
   * - R11
     - A delta of 0.2 is narrower than the kit's R x C spread. At ff the GSM
       mode would need code 129, where 127 is the largest.
     - minor
     - Delta is 0.30 or more, because the spread runs from -26 to +30
       percent.
     - ``tests/test_sizing.py::test_codes_reach_c_int1_at_every_corner`` (codes
       of 19 to 46 of 63 at tt, ss and ff in ``sizing/integrator1.toml``),
       ``test_r11_spread_of_the_review`` and ``test_code_zero_is_refused``.
   * - R12
     - With UMTS in place of WLAN, equation (17) of "A Design Methodology for
       Fully Reconfigurable Delta-Sigma Data Converters" asks for only 3 or
       4 bits, not 5.
     - minor
     - The specification fixes 5 bits. Each mode's unit count comes from its
       Gm divided by the unit's gm.
     - ``tests/test_sizing.py::test_n_ctr_fits_the_five_bit_array`` (N_ctr = 3
       in ``sizing/integrator1.toml``) and
       ``test_unit_counts_fit_the_soa_array`` (review row R23).
   * - R13
     - With the Miller capacitor shorted, the loop gain never crosses 0 dB.
       The run would be voided by a failed measurement, which counts as a
       crash and not as a catch.
     - minor
     - The loop bench prints a failing phase margin with its reason when
       there is no crossing. The same patch has its own entry on the DC
       gain row, where the gain falls below 0 dB.
     - ``tests/test_soa_benches.py::test_loop_without_a_crossing_prints_a_failing_margin``
       on a stand-in with no crossing. The entries on lvs and on
       ``integrator1:spec:dc_gain`` are caught (``signoff run
       signoff/integrator1.toml --only faults``, 2026-12-20, 31 min on one
       core): under the fault the DC gain is -13.1 to -5.1 dB at the 27
       points.
       The entry on ``integrator1:spec:phase_margin`` runs only with
       ``--release``; on the first-pass unit 125 of its runs printed -180
       degrees with no crossing before the time-out.
   * - R14
     - In a ratio testbench with units on, code 0 has no feedback. The output
       rails and C(0) reads about 27 fF.
     - minor
     - The weights are measured with every unit off, VOUT driven and VG held
       by sources.
     - ``integrator1:spec:cap_ratio``. Not built yet.
   * - R15
     - The pole scan's optimum lies on the 0.9 radius ceiling. A float grid
       that misses 0.9 exactly returns another NTF, and the optimum raises
       H_inf to about 1.73 for the GSM loop.
     - minor
     - The radius grid is built from integers. OL is measured on the
       optimised NTF before equation (6) of the same paper.
     - ``tests/test_scan.py::test_radius_grid_ends_exactly_on_ceiling`` and
       ``test_gsm_optimum_lies_on_the_ceiling`` (the GSM optimum has a pair at
       exactly 0.9, and its infinity norm is 1.73, as the finding expected).
       ``tidal-prims method`` measures OL on the optimised NTF and writes it
       to ``method/ntf.toml`` for equation (6).
   * - R16
     - The UMTS dynamic range was left open. Above 75 dB, UMTS rather than
       GSM would set R_int1.
     - minor
     - The UMTS dynamic range is 70 dB, with its reason written. The code
       takes R_int1 from the mode with the largest DR x BW.
     - ``tests/test_sizing.py::test_gsm_sets_r_int1_in_either_order``,
       ``test_umts_sets_r_int1_above_75_db`` and ``test_boundary_of_r16``.
       Between 75.00 and 75.36 dB the largest DR x BW picks UMTS while GSM
       would need a smaller R_int1; the sizing then stops with an error
       (``test_r_int1_too_noisy_for_another_mode_is_refused``).
   * - R17
     - With no DC path from VOUT to VG, a 0.1 V step clips the twin (RC of
       49 ns at the GSM code) within 0.2 us, so a slow array that reaches the
       same rail before 500 ns passes. A small step fails a good array
       instead, because 20 mV left on VOUT decays over about 15 us.
     - serious
     - Both wake runs close a DC path with the same bench resistor of about
       R_int1 from VOUT to VG. The input step keeps the always-on twin in its
       linear swing, and the run fails if the twin clips or has not settled.
     - ``integrator1:spec:wake`` at 1, 8 and 31 units, with the twin check.
       Not built yet.
   * - R18
     - The loop bench feeds a calculated 1/R^2 current and never changes to
       the real generator. At ss the planned 42.7 MHz is only 7 percent above
       the limit, so a generator with 10 percent less gm at 1.08 V leaves
       38 MHz while the gbw row still passes.
     - serious
     - Done. The loop, leak, op and budget benches drive VBP from the
       extracted generator (``xbias vbp vcm vddb 0 bias_gen``) at every corner
       and supply, and the calculated current has left the benches.
     - ``integrator1:spec:gbw``, ``integrator1:spec:dc_gain``,
       ``integrator1:spec:phase_margin`` and
       ``integrator1:spec:array_off_current`` on the generator-fed benches
       (run ``build/after`` above), and
       ``tests/test_soa_benches.py::test_benches_share_one_bias``, which
       fails where a bench holds another bias or a behavioural source.
   * - R19
     - In the signoff run of 2026-12-19, the mirrors' ratio error with the
       output at mid-supply is 3.82 % at ss and 1.40 % at ff, above the specification's 1 % mirror-ratio limit.
       The diode sits at its VGS while the output is held at VDD/2, and the
       difference of up to 147 mV meets a lambda of 0.15 to 0.28 /V.
     - minor
     - None at these sizes, because the row is a stretch row and the error is
       channel-length modulation, not layout. In the SOA unit the load's output
       node sits near the diode's VGS, so its error is smaller. A longer L or a
       cascode is the fix where a mirror must hold 1 % at mid-supply.
     - ``benches/mirror.sp``, the ``mirror_ratio`` row of
       ``signoff/prims.toml``. Listed unmet in ``signoff/pending``.
   * - R20
     - In the signoff run of 2026-12-19, the input pair at 12.8 um2 a side has
       14 mV of offset at three sigma (30 samples, extracted), against 4.3 mV sigma by Pelgrom. This is above
       the pair's 3 mV stretch limit and the integrator's 5 mV one. Those need
       about 240 and 85 um2 a side.
     - minor
     - None at the planned 8 to 32 um a side, whose area is set by GBW and the
       input capacitance on VG. Both offset rows stay printed as unmet. Meeting
       them needs a larger pair or an offset trim, decided with the SOA unit.
     - ``benches/pair.sp``, the ``pair_offset_mc`` row of
       ``signoff/prims.toml``. Listed unmet in ``signoff/pending``.
   * - R21
     - A VBP pass switch that is a PMOS alone passes VBP near 0.35 V at ss
       and 1.08 V (the level of a tail-like pfet_01v8_lvt diode) with about
       696 MOhm at L = 1 um, from single-device ngspice runs of 2026-12-20
       while the switch strip was sized. The unit could not wake.
     - serious
     - The pass switch of ``strip_soa_unit`` is an NMOS on EN (L 0.35 um) in
       parallel with a PMOS on ENB (L 1 um, because its source side is pulled
       to VDDA while the unit is off). It measured 10.5 to 27.9 kOhm over the
       corners and supplies at the stand-in levels (R25, R52).
     - The stretch row ``switch_ron_pass`` of ``signoff/prims.toml`` (at most
       30 kOhm) on the extracted strip at tt, ss and ff, and
       ``switch_off_pass`` for its off current.
   * - R22
     - The ``res_array_ratio`` row is judged without mismatch, where the
       extracted ratio error is rounding (about 1e-13 %). With 300 mismatch
       samples at tt (``signoff sim signoff/prims.toml resarray --samples
       300``, 2026-12-20) the worst bit of ``res_array_rint1`` stayed within
       1 % in only 107 samples, because a 1.41 um x 2.455 um segment has a
       sigma of 1.61 %.
     - minor
     - None for the first integrator, whose input resistor is one fixed
       chain and needs no ratio. An array whose bits must match to 1 % at
       three sigma needs segments of about 5.73 um x 13.6 um, which is
       written in the characterisation page.
     - The mismatch table of the resistor array in ``doc/characterisation.rst``.
   * - R23
     - Equation (15) sizes the transconductance Gm of a single-stage OTA.
       Divided by the SOA unit's input gm (the 86 uS target of gm1/Cc near
       55 MHz), it asked for 87 units in GSM and 110 in UMTS, found by
       ``tests/test_sizing.py::test_unit_counts_fit_the_soa_array`` on
       2026-12-20, against the 31 units of the specification's 5-bit array.
     - serious
     - The unit is a two-stage Miller amplifier, whose unity-gain frequency
       gm1/Cc does not grow with the number of units, while its second-stage
       gm does. Each mode's Gm is divided by the unit's second-stage gm
       (0.8 mS target, 0.7 to 0.9 mS in the plan), which gives 10 units (GSM)
       and 19 (UMTS). This is a placeholder: the independent review (R28)
       showed that the UMTS loop needs a faster unit, and that the count
       should then come from the phase margin at that bandwidth.
     - ``tests/test_sizing.py::test_unit_counts_fit_the_soa_array`` and
       ``test_gm_and_unit_counts``. The unit's gm stays a target until the
       SOA unit is measured.
   * - R24
     - The overload level of part 1 was first measured with 8 phases a level.
       With 32 phases some runs ran away at that level (WLAN at 0.80 and
       0.81, DVB-H at 0.83), and the scaled loops swung up to 11 percent past
       the swing limit (found by the realization's runs of 2026-12-20).
     - serious
     - OL and the scaling take 32 phases a level. The sizing uses the lower of
       the discrete-time and continuous-time loops' OL (0.72 for GSM), and the
       scaling aims every peak a millionth inside the limit.
     - ``tests/test_realize.py::test_every_mode_scales_to_the_limit`` and
       the stability checks of ``tidal_prims.method.realize`` after scaling
       and rounding, run by ``tidal-prims sizing``.
   * - R25
     - The pass switch's rows ran only at tt and 1.2 V, ss and 1.08 V, ff and
       1.32 V. Its worst on-resistance is at ff and 1.08 V, 27.9 kOhm against
       the 21.6 kOhm reported, and it rises steeply with VBP (43 to 94 kOhm
       0.1 V above the diode level at 1.08 V). Independent review of
       2026-12-20, single-device ngspice runs.
     - minor
     - ``switch_ron_pass`` and ``switch_off_pass`` run at 1.08, 1.2 and 1.32 V
       at every corner. The pass switch at the SOA unit's own VBP is left to
       the wake row, not built yet (R52).
     - ``signoff run signoff/prims.toml --only spec`` (2026-12-20): 27.9 kOhm
       and 0.319 nA at ff and 1.08 V, both met.
   * - R26
     - While EN and ENB are both low, the pull-up and the PMOS of the pass
       switch conduct from VDDA into VBP, 6.5 to 22 uA a unit, 0.20 to
       0.68 pC for 31 units for every ns of overlap, against a wake charge of
       2.1 to 2.7 pC. A plain inverter pair lets ENB fall one inverter delay
       before EN rises. Independent review, ngspice runs of the strip's
       devices.
     - minor
     - The enable pair of each bit is made break-before-make: on wake EN rises
       before ENB falls, on sleep ENB rises before EN falls.
     - A transient of the extracted strip with its enable pair holding the
       charge into VBP within 10 % of C x (VDDA - VBP), and
       ``integrator1:spec:wake`` at 31 units. Not built yet.
   * - R27
     - Waking units put 67 to 87 fC each on VBP, 2.08 to 2.69 pC for 31
       units, above the plan's 0.5 to 2.2 pC at ss and tt, because the gate
       swing at ss is 0.73 V. The strip adds 5.1 to 6.6 fC a unit on PGATE,
       which the kick figure (measured from PGATE at VBP) leaves out. The
       peak current into VBP is 0.75 to 1.47 mA for 31 units. Independent
       review, ngspice runs.
     - minor
     - The generator's output stack sinks 16 times its core current (about
       129 uA at tt) with no reservoir, and the kick bench measures the kick
       from every unit off, with PGATE at VDDA and the pull-up in place
       (:doc:`bias`).
     - ``benches/kick.sp`` on the extracted generator and array (run
       ``build/kick``), and ``integrator1:spec:wake`` at 31 units at ss and
       ff, which is not built yet.
   * - R28
     - With a unit of gm1/Cc near 55 MHz (the plan's target), the UMTS loop
       fails: its CT loop, with the first integrator modelled from the unit's
       targets (gm1 86 uS, Cc 0.25 pF, gm2 0.8 mS, nulling resistor, off-unit
       loads), has an OL of 0.46 at tt, 0.20 at ss and 0.51 at ff against
       0.78 with an ideal integrator, and 31 units do not help (0.19 at ss).
       At ss OL rises with the unit's speed: 0.20, 0.51, 0.64, 0.70 and 0.72
       for gm1/Cc of 43, 65, 86, 129 and 215 MHz. UMTS would lose about
       11 dB of DR at ss. GSM loses about 1.9 dB. Independent review of
       2026-12-20 (small-signal model in the project's CT loop).
     - serious
     - Not fixed yet. The SOA unit needs gm1/Cc of about Fs of UMTS
       (130 MHz) at ss, by design or by switching part of each unit's Cc out
       in UMTS, and the unit count should come from the phase margin at that
       bandwidth (N gm2 of about 3 x 2 pi x GBW x 2 pF). This decides the
       SOA unit's design.
     - A CT loop test with the first integrator as the extracted array's
       response, holding OL within 1 dB of the ideal CT loop in both modes at
       tt, ss and ff, and a project row for the UMTS bandwidth at ss. Not
       built yet; listed in ``signoff/pending``.
   * - R29
     - The specification's gbw floor of 40 MHz is 0.31 Fs for UMTS and 0.78 Fs
       for GSM, so a unit can pass it and still leave UMTS at OL 0.20 (R28).
       Independent review.
     - minor
     - The locked specification stays as it is. A stricter row of the
       project's own, from R28, will stand beside it.
     - That project row. Not built yet.
   * - R30
     - N_cap2 = 4 gives at most 15 units, while C_int2 at its bound is 12.1
       C_basic and needs 16.0 at ff, where R x C is 24 % low. The paper's
       text asks for twice the bound of equation (13). Nothing checks a code
       of the second integrator. Independent review, by hand from the
       sizing record.
     - minor
     - Not fixed yet, because the second integrator is not built. N_cap2
       from ceil(log2(C_int2_min / ((1 - delta) C_basic))), or the text's
       factor of 2, gives 5.
     - A corner-code check at ``c_int2_min_f`` for ss and ff in
       ``tests/test_sizing.py``. Not built yet.
   * - R31
     - With the UMTS dynamic range between 75.00 and 75.36 dB the sizing
       stops with an error, while GSM's own R_int1 (the smaller) would meet
       both modes. Independent review, ``sizing.size`` at 75.1, 75.2 and
       75.3 dB.
     - minor
     - None yet. R16 asks for the mode with the largest DR x BW, and the
       refusal keeps that rule safe. Taking the smallest of the modes' own
       R_int1 would remove the window.
     - ``tests/test_sizing.py::test_r_int1_too_noisy_for_another_mode_is_refused``.
   * - R32
     - Magic's extraction of the array holds 6,556 fingers, and ngspice
       builds the kit's models once per instance, so a loop run takes about
       25 s and 2 GB and the loop rows and their faults would run for hours.
       Merging parallel fingers into devices with m is exact at a corner, but
       each finger of the kit's models draws its own mismatch sample, so a
       merged netlist understates the spread of a row with samples.
     - serious
     - ``tidal-prims merge`` joins fingers with the same nets, kind and size
       and keeps their summed junction area and perimeter.
       ``signoff/integrator1.toml`` simulates the merged netlist of the
       array, which has no row with samples. A row with samples on the array
       or the block must use Magic's netlist.
     - ``tests/test_merge.py`` (a merged netlist's currents and admittances
       within 1e-6 of its fingers in ngspice, parallel and swapped fingers,
       garbled input refused). On the first-pass array the loop figures
       agreed to 5 digits in DC gain and 0.006 percent in GBW (tt, 1.2 V,
       8 units, 2026-12-20).
   * - R33
     - With every unit off, the extracted array holds 3.87 pF on VOUT and
       1.93 pF on VG (about 190 fF a unit; 5.09 pF on VOUT with the final,
       wider Miller gate), against the plan's 1.5 pF for
       the 30 off units. About 60 percent is wiring. In unity feedback one
       unit drives nearly 7 pF, its second pole sits near 20 MHz, and every
       Cc and Rz that keeps 55 degrees with one unit leaves the GBW at ss
       under 40 MHz. Found on the extraction, AC run of the merged netlist
       at 1 MHz.
     - serious
     - Fixed in part by the array's second layout: the Miller switch off
       VOUT, fewer and wider fingers, VG and VOUT as narrow buses with wide
       spaces. With every unit off VOUT holds 3.82 pF and VG 1.79 pF at tt
       (run ``build/fourth``, 2026-12-21), still about 5.6 pF in unity
       feedback.
       The switch's diffusions left VOUT, but each off unit now hangs its
       Miller capacitor in series with CMILLER's own capacitance (R47). The
       GBW row stays open.
     - ``integrator1:spec:gbw`` (open, 22.00 MHz at ss and 1.2 V on the
       second layout) and ``integrator1:spec:phase_margin`` (met, 57.1
       degrees); the own stretch rows ``offload_vout`` and ``offload_vg``;
       the attempts of both layouts in the user guide of the SOA array.
   * - R34
     - The one-unit margin needs a nulling resistor that cancels the second
       pole of one unit driving about 7 pF, so Rz is near CL/(Cc gm2) and
       gm1 x Rz is near GBW/p2, above 1. With 8 or more units the second
       pole rises with the count while the zero stays, and above the zero the
       loop gain flattens near gm1 x Rz, close to 0 dB. The crossing then
       lies far above gm1/Cc (241 MHz against 35.6 MHz on the schematic at
       tt, 1.2 V and 8 units; 77.8 MHz on the extraction) and moves by a
       factor of 3.8 over the corners. Such a pole-zero doublet also leaves a
       slow tail in the step response. Found by the hand-calculation test. The
       independent review finds gm1/Cc of 24.6 MHz at ss and 1.08 V (Cc of
       360 fF) and the shelf at 1.01 (ss, 1.08 V) to 1.29 (ff, 1.32 V), with
       38.3 degrees at 31 units on the schematic with junctions and no
       wiring, where the extraction gives 61.3 degrees at ff and 1.08 V.
       These figures are of a unit with Cc of 15.5 x 10 um, Rz of 28 um and a
       gate of 4 fingers a side.
     - serious
     - Fixed in part. The gate is four times wider, Rz is 24 um and Cc
       18.5 x 10 um, so the shelf stays below 0 dB over the corners and the
       swing. The GBW now follows gm1/Cc over the corners (19.0 MHz at ss and
       1.08 V to 68.8 MHz at ff and 1.32 V), and the one-unit margin is met
       without the shelf. The zero still lifts the crossing with 8 units 37
       percent above gm1/(2 pi Cc) on the schematic (40.9 against 29.9 MHz at
       tt, 1.2 V) and 22 percent on the extraction (36.6 MHz). Less load per
       off unit (R33) would let Cc come down.
       On the second layout a PMOS switch sits between Cc and Rz and Rz is
       14 um. The shelf lies near -5 dB with 8 and 31 units at tt and ff
       (Bode plot of run ``build/fourth``), the loop gain at ss keeps falling
       past the crossing (R46), and the 8-unit GBW agrees with gm1/(2 pi Cc)
       within 4 percent on the schematic (26.91 against 25.87 MHz at tt,
       1.2 V).
     - ``tests/test_soa_benches.py::test_gbw_agrees_with_gm1_over_cc`` and
       ``tests/test_soa_hand.py::test_gbw_is_gm1_over_cc``, listed misses on
       the first layout, pass on the second; the DC gain agrees with its hand
       calculation within 0.04 dB (``tests/test_soa_hand.py``).
       ``integrator1:spec:wake`` will show any slow tail once the block is
       built.
   * - R35
     - The Miller transmission gate on the VOUT side adds its resistance to
       Rz, and that resistance follows VOUT: 0.56 kOhm at 0.15 V, 3.64 kOhm
       at 0.40 V and 22.1 kOhm at 0.53 V at ss and 1.08 V. The loop rows hold
       VOUT at VCM, where the shelf of R34 sits near 0 dB. At 0.53 V it rises
       to about +6 dB, and the margin falls to 9.6 degrees with 8 units and
       -4.6 degrees (unstable) with 31 units. Independent review, schematic
       with junction estimates, no wiring.
     - serious
     - Fixed. The gate is 16 fingers of 2 um a side, four times wider, and Rz
       is 24 um, so gm1 x (Rz + R_gate - 1/gm2) stays below 1 at every level.
       The margin with VOUT at 0.15, 0.53 and 0.93 V is 60.3 degrees or more
       at 1.08 V (``signoff sim`` of 2026-12-20). The wider gate adds about
       1.2 pF to VOUT over the array's off units. Moving the switch back
       beside STAGE1 was also tried (attempts of the user guide) and lost the
       one-unit margin, because a switch at the 0.6 V level of STAGE1 is weak
       at 1.08 V.
       The second layout moves the switch between Cc and Rz, where it sits
       at the level of STAGE1, so its resistance no longer follows VOUT, and
       makes it a PMOS alone, whose gate at VSS keeps its resistance off the
       supply (R46).
     - The own stretch row ``phase_margin_swing`` of
       ``signoff/integrator1.toml`` (VOUT at 0.15, 0.53 and 0.93 V, 1, 8 and
       31 units, 1.08 V), met with 57.1 degrees at worst on the second layout
       (ff, one unit, 0.53 V, run ``build/fourth``).
   * - R36
     - With the switch on the VOUT side, turning a unit off at low VOUT lets
       the pull-down take STAGE1 to 0 V through Rz and the capacitor, so
       CMILLER falls to -0.449 V (ss, 1.08 V, VOUT at 0.156 V). That forward
       biases the NMOS half of the gate by up to 0.45 V and takes about 90 fC a
       unit from VOUT, which moves the on units' VOUT by 75 mV. Independent
       review, array as a 20 kOhm / 20 kOhm inverting amplifier.
     - minor
     - None yet. An NMOS clamp from CMILLER to VSS gated by ENB would hold
       the node while the unit is off (not simulated).
     - A turn-off case at VOUT = 0.15 V in the wake bench, with CMILLER held
       at -0.2 V or above. Not built yet.
   * - R37
     - The wake kick depends on where VOUT was when the units turned off. Off
       at 0.15 V and woken at 0.93 V, VOUT drops 477 mV and needs 139 ns to
       come within 1 percent of the twin. Off at 0.93 V and woken at 0.15 V it
       needs 267 ns. Both meet the 500 ns wake limit, but the wake row only
       wakes units from rest. Independent review, same bench as R36.
     - minor
     - The clamp of R36 bounds the kick to Cc x (VOUT - STAGE1).
     - Both cases with their twins in the wake bench at 1, 8 and 31 units. Not
       built yet.
   * - S1
     - A constant-gm generator does not remove the supply term. With a bench
       bias that did not move with VDDA, the first array's 8-unit GBW fell by
       1.25 to 1.29 times from 1.32 V to 1.08 V, because the tail and the pair
       share about 0.46 V at 1.08 V and the tail loses current below about
       0.2 V of VSD.
     - serious
     - The generator's output stack holds a copy of the tail and a pair half
       at the unit's own headroom (:doc:`bias`), and the generator is judged
       by the unit's 8-unit GBW over the nine corner and supply points. The
       tail current now moves by 1.5 to 4.2 percent from 1.08 V to 1.32 V,
       and the spread of the 8-unit GBW fell from 3.62 to 1.73.
     - ``scripts/spread.py`` after every sign-off of integrator1, which fails
       above 2.0 (``tests/test_spread.py``), and the runs
       ``build/after`` (1.73) and the first array's ``signoff sim`` at
       56eb2cd (3.62), both 2026-12-20.
   * - S2
     - The load budget was below what the devices alone put on VOUT and VG:
       about 2.6 pF of devices on VOUT and 0.83 pF of input pair gate on VG.
     - serious
     - The array's second layout, with the second stage's gm raised about
       1.15 times (ten tails where there were seven). It misses the budget:
       VOUT 1.84 pF of devices (with the off units' Miller branches) and
       1.98 pF of wiring, VG 0.80 and 0.99 pF, against 1.4, 0.6, 0.45 and
       0.25 pF. The hand model
       (``scripts/unit_model.py``) shows that 40 MHz needs the 2.7 pF budget
       and about twice the second stage's gm, and attempt G of the user guide
       shows that twice the gm by wider devices adds 2.5 pF to VOUT.
     - The own stretch rows ``offload_vout`` and ``offload_vg`` (missed,
       listed in ``signoff/pending``), ``integrator1:spec:gbw`` (open) and
       ``make loads`` with its hand calculation (``tests/test_loads.py``,
       1.760 against 1.839 pF).
   * - S3
     - The shorted-Miller fault entries took 31 minutes on one core, and the
       phase-margin entry runs only at a release, because a layout fault runs
       on Magic's netlist of 6,556 fingers.
     - minor
     - 1,000 fingers or fewer in the array's second layout, each fault entry
       timed, and the phase-margin entry back in CI once it fits. The second
       layout has 3,868 fingers, not 1,000: review row R7 asks four fingers
       or more for each power-down switch, so the strip alone holds 28
       fingers a unit and about 900 for the array. A loop run on Magic's
       netlist takes about 34 s (tt, 1.2 V, 8 units, one core), so the
       phase-margin entry, about 2.6 CPU hours, still runs at a release only.
     - The timed CI run and the faults check (closing note of the session
       that drew the second layout).
   * - R38
     - With the first plan of the generator (output stack at 8 times its core
       current of about 4 uA), waking 31 units at ss moved VBP up by 222 to
       274 mV and it came back within 1 mV after 308 to 402 ns. In a wake
       bench of the integrator at the GSM code, that added 21 to 55 ns to the
       wake at ss with 31 units and took three cases (steps of +0.1 V at
       1.32 V and -0.2 V at 1.2 and 1.32 V) over the 500 ns limit that pass
       with VBP held by an ideal source. Independent review, own wake bench.
     - serious
     - The core and the output stack are doubled (12 and 48 fingers, MD 64
       and MC 120 fingers, 16 times a core current of about 8 uA). The
       review's doubled stack gave the wake of an ideal VBP within 15 ns,
       for 53 to 81 uA more on VDDB.
     - ``benches/kick.sp`` (run ``build/kick``, :doc:`bias`) and
       ``integrator1:spec:wake``, which is not built yet.
   * - R39
     - The own stretch row ``phase_margin_swing`` misses with 48.2 degrees at
       ss, 1.08 V, 31 units and VOUT at 0.53 V on the generator, where the
       1/R^2 bench bias gave 60.3 degrees. The loop gain's shelf between 30
       and 100 MHz sits at +1.7 dB, so the crossing moves out to 165 MHz.
       Independent review, and the run ``build/after``.
     - minor
     - None in the generator: the pair's gm at ss follows the constant-gm
       law. Fixed by the array's second layout, whose Miller gate no longer
       follows VOUT (R35).
     - ``phase_margin_swing`` in every sign-off, met with 57.1 degrees on the
       second layout (run ``build/fourth``).
   * - R40
     - A reservoir capacitor on VBP makes the wake worse: 506 to 623 ns with
       30 pF and 503.5 to 631 ns with 100 pF, against 495.5 to 559 ns
       without, because VBP then needs 455 to 1110 ns to come back within
       1 mV. Independent review, own wake bench.
     - minor
     - No reservoir. Rows R10 and R27 no longer plan one.
     - ``benches/kick.sp`` and the wake row once built.
   * - R41
     - MD, the tail copy, works 32 mV into triode at ss and 1.08 V, because it
       copies a tail that sits at only 143 mV of VSD, and sits 16 mV
       shallower than the tail. The unit's tail then carries 1.18 to 1.20
       times MD's current per tail at all nine points. Independent review.
     - minor
     - None: the ratio does not move with the corner or the supply, so it
       adds nothing to the spread.
     - The tail current of the bias bench at nine points (:doc:`bias`).
   * - R42
     - VBP follows VDDB while the tails sit on VDDA, so 10 mV between them
       moves every tail current by -9.1 or +9.7 percent. MC's body tied to
       its source instead of VDDB would move the tail current by -7 percent
       at ss and 1.08 V. Independent review, one unit with a tail ammeter.
     - minor
     - VDDA and VDDB are joined at the block's pins (R10). MC's well is on
       VDDB in the layout.
     - LVS of ``bias_gen``, which compares MC's body terminal, and of
       ``integrator1`` once built.
   * - R43
     - The generator's own mismatch moves every tail together by about
       2.4 percent (one sigma) at ss and 1.08 V, by Pelgrom's law with the
       kit's coefficients and the gate areas summed over fingers. Independent
       review, hand calculation; no Monte Carlo was run.
     - minor
     - None: a common shift of the tail current moves the GBW by about as
       much at every point and does not widen the spread.
     - Not covered by a run. A mismatch row on the generator needs Magic's
       netlist, one sample per finger.
   * - R44
     - The array misses the 500 ns wake at ss and 1.08 V with 31 units even
       with VBP held by an ideal source: 538 ns for a +0.1 V step and
       513.5 ns for -0.2 V. Independent review, own wake bench at the GSM
       code.
     - serious
     - None yet; the array's second layout, with less load on VOUT and VG, is
       the first lever.
     - ``integrator1:spec:wake``. Not built yet.
   * - R45
     - The array's second layout, as first drawn (Miller transmission gate of
       4 x 4 um a side between Cc and Rz, Cc 20 x 10 um, Rz 12 um), has a
       lower 8-unit GBW than the first layout at all nine points: 16.25 to
       26.5 MHz against 30.2 to 52.2 MHz. gm1 at ss is 50 to 53 uS, because
       the wide tail fingers carry less current at the generator's VBP, and
       the one-unit margin at ff and 1.32 V keeps only 3.3 degrees, so Cc
       cannot come down. Independent review of the redraw, run
       ``build/second``.
     - serious
     - Fixed in part. The Miller switch is a PMOS of 8 x 4 um in its own
       cell under the capacitor (R46, R47), Cc is 16.5 x 10 um and Rz 14 um.
       The least GBW rises from 16.25 to 22.00 MHz (run ``build/fourth``),
       still under 40 MHz and under the first layout's shelf-lifted figures. The tail current was not restored
       (MD's fingers are 3 um, the tail's 6 um).
     - ``integrator1:spec:gbw`` (open) and the runs ``build/second`` and
       ``build/fourth`` of the SOA array's user guide.
   * - R46
     - With the transmission gate between Cc and Rz, the 8-unit crossing at
       ss and 1.08 V still sits on a shelf: the loop gain stays between -0.3
       and -3.1 dB from 24 to 100 MHz, flattest at -1.9 dB (0.80), and the
       GBW there (22.0 MHz) is 35 percent above that at 1.32 V (16.2 MHz)
       only because the gate's resistance is 6.28 kOhm at 1.08 V and
       1.16 kOhm at 1.32 V. The gate's NMOS half gives 3.9 of its 154 uS at
       ss and 1.08 V. Independent review of the redraw.
     - serious
     - The gate is a PMOS alone, 8 fingers of 4 um, whose resistance follows
       the level of STAGE1 and not the supply. The loop gain at ss, 1.08 V
       and 8 units falls steadily past the crossing (-1.8, -3.5 and -4.9 dB
       at 32, 56 and 100 MHz with Cc 17 um and Rz 14 um in the sweep of
       attempt I), and the GBW at ss is the same within 7 percent over the
       supply.
     - The Bode plot and the measured table of the SOA array's user guide.
   * - R47
     - Each off unit's floating Miller capacitor loads VOUT with about 41 fF
       (CMILLER follows VOUT with an AC ratio of 0.915), about 1.3 pF of the
       4.60 pF on VOUT at ss and 1.08 V. CMILLER couples 11.3 fF to ZERO,
       10.1 fF to VSS and 4.1 fF to STAGE1, all AC ground in an off unit.
       Independent review, offload bench with U0_0's CMILLER printed.
     - serious
     - Fixed in part: the gate's NMOS half is gone, and the switch has a cell
       of its own under the capacitor, so CMILLER is a short column and ZERO
       no longer runs beside it (VOUT 3.82 pF at tt in run ``build/fourth``,
       against 4.45 pF). The capacitor's own plate fringe, about 17 fF a
       unit, stays in the branch.
     - The own stretch row ``offload_vout`` and ``make loads`` with its hand
       calculation of the Miller branches (``tests/test_loads.py``).
   * - R48
     - The DC gain falls 12 to 19 dB at the ends of the output swing: 41.4 dB
       at VOUT 0.93 V and 47.8 dB at 0.15 V (ss, 1.08 V), 37.6 dB at 0.93 V
       (ff, 1.08 V). At ss, 1.08 V and 0.93 V the stage-2 source has 150.5 mV
       of VSD against a Vdsat of 148 mV; at 0.15 V the stage-2 NMOS has
       151 mV against 100 mV. Independent review. The first layout fell to
       34 to 47 dB at the same levels.
     - serious
     - None in this layout. The own stretch row ``dc_gain_swing`` (50 dB at
       VOUT 0.15, 0.53 and 0.93 V, 1.08 V) prints it. A wider stage-2 source
       (Vdsat near 0.1 V) costs VOUT load; a narrower swing must show its SQNR
       cost through the methodology.
     - ``dc_gain_swing`` in every sign-off, listed in ``signoff/pending``.
   * - R49
     - Mismatch breaks the current sharing between units. On the schematic at
       tt and 1.2 V with 4 samples the DC gain is 49.9 to 52.0 dB with 8 units
       (56.1 dB without mismatch), STAGE1 spreads from 0.441 to 0.687 V over
       the units of one sample and their stage-2 currents from about 4 to
       342 uA, against 80 uA. The load mirror's 1 um^2 a side gives 7.7 mV of
       the 8.6 mV offset sigma of a unit, and 16.6 times that moves STAGE1 by
       143 mV sigma. Independent review, ``signoff sim --schematic
       --samples 4``.
     - serious
     - None yet. The first layout shared the load mirror, with a smaller
       gm2. A larger load mirror at the second stage's current density, or
       the on units' STAGE1 nodes joined, must come with a loop row with
       mismatch samples on Magic's netlist (R32).
     - Not covered by a row. Pending row
       ``plan:review:integrator1/unit_sharing``.
   * - R50
     - Units that wake beside running ones settle with a slow tail: at ss and
       1.08 V, 23 units waking beside 8 keep VOUT more than 1 mV off its twin
       for 631 ns, because their STAGE1 and CMILLER climb from about 0.1 V to
       0.6 V with a time constant near 146 ns. After a long rest CMILLER sits
       at 0.099 V and swings to -0.416 V or 1.297 V when VOUT moves through
       the swing (R36 asks -0.2 V or above). Independent review, inverting
       amplifier of 20 kOhm and 20 kOhm.
     - minor
     - A weak keeper that holds CMILLER near the level of STAGE1 while the
       unit is off, with R x Cc above the signal band. Not built.
     - The wake bench with partial wakes, in the integrator's issue. Pending
       rows ``plan:review:integrator1/cmiller_off_level`` and
       ``plan:review:integrator1/wake_history``.
   * - R51
     - The VBP kick when 31 units wake at ss and 1.08 V is 152.6 mV, back
       within 1 mV after 218.8 ns, against 93.4 mV and 209 ns on the first
       layout, because the stage-2 source's gate area grew from 96 to
       132 um^2. Independent review, kick bench.
     - minor
     - Carried into the wake budget of the integrator.
     - ``benches/kick.sp`` and ``integrator1:spec:wake``. Not built yet.
   * - R52
     - The strip's resistance rows use stand-in levels. At bias_gen's VBP
       the pass switch mostly exceeds 30 kOhm; the Miller PMOS exceeds
       5 kOhm at ss, 1.32 V.
     - minor
     - Documents narrowed.
     - Pass switch: ``integrator1:spec:wake``, not built. Miller PMOS: none.
