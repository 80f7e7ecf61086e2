Design review findings
======================

This table holds the findings of the design review ("Design review of the
doublet plan") of the plan of record ("kritanh architecture") and two cases
raised by a second review of the same plan, with the state of each in this
repository. The ids L1, L2, R1 to R8 and B1 to B4 are the design review's own.
The second review worked from the plan alone and simulated nothing, and its
cases are numbered S1 and S2 here. D4 came from this repository's startup testbench. D1 was found at the review of release 0.1
(the design review, "Found at the review of release 0.1"), and D3 and M1 to M4 at the
review of the plan's section "Bias held over temperature and supply" (the design
review, "Bias held over temperature and supply"). The figures in the failing cases come from
the plan of record ("Bias" and "Design-time estimates") and from the runs named
in the design review, except those of S2, which describe an example and not a
result. None of them but D4's was made by a run in this repository.

A finding is covered when the test or run named for it exists in this
repository. It is partly covered when only part of that exists, and open when
the part that will cover it is not built yet. Since commit d6c6983 each top
carries its own PTAT source, and every testbench runs it.

.. list-table::
   :header-rows: 1
   :widths: 14 7 25 24 16 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - L1. The mirrored ratio cannot fail row 3
     - serious
     - If pair B takes pair A's orientation, the odd part of the transfer is
       unchanged while the outputs are held, so the fundamental and HD3 do not
       move. Only HD2 (-29 dBc) and the input offset (70 mV) show the fault.
     - Binding row ``offset_systematic`` (at most 1 mV without mismatch),
       which the ``ratio_mirrored`` fault aims at. The row-3 expectation is a
       pytest case that plants the fault, and its miss is listed as
       ``misses:ratio_mirrored_row3`` with runs at three corners (the plan of
       record, "Sign-off").
     - Row ``offset_systematic`` in ``signoff run signoff/doublet.toml``, the
       ``ratio_mirrored`` fault entry (``tests/faults/ratio_mirrored.patch``),
       and ``tests/test_fault_row3.py`` with its
       ``misses:ratio_mirrored_row3`` row.
     - Covered. In ``make test`` at commit 8eb6eb3 the ``ratio_mirrored``
       fault was caught by ``offset_systematic`` at all five corners, with
       39.1 to 66.3 mV against 1 mV. The row-3 case planted the same patch and
       ran the sig testbench on the extracted cells. It measured HD3 of
       -83.2, -89.9 and -76.4 dBc at tt, ss_hot and ff_cold, equal to the
       correct doublet's within 0.01 dB, while HD2 rose to -28.7, -31.0 and
       -26.9 dBc. The case is an expected failure and its miss is listed.
   * - L2. A standard PMOS diode in series with the pnp does not fit at 1.62 V
     - serious
     - At ss and -40 C a diode-connected pfet_01v8 of L of 1 um or more needs
       1.10 to 1.26 V at 2.5 uA, and the pnp_05v5 needs another 0.82 V. The
       stack wants 1.9 to 2.1 V from a 1.62 V supply.
     - The plan states the constraint and leaves the topology to the
       designers (a pfet_01v8_lvt diode or an amplifier-driven loop). The
       corner ``ss_cold`` was added and holds every binding row (the plan of
       record, "Bias" and "Corners").
     - The startup testbench, and every binding row at ``ss_cold`` once the
       PTAT source sets the tails.
     - Covered. The loop devices are low-threshold (pfet_01v8_lvt mirror,
       nfet_01v8_lvt pair) and the pnps are the larger W3p40 units, which
       need 49 mV less VEB than the W0p68 ones at ss, -40 C and the 0.64 uA
       of Q1 there (``tests/test_pnp_saving.py``, ``doc/ptat.md``). In
       ``signoff run signoff/doublet.toml`` at commit c30ea0c the startup
       testbench reached 90% of both tails before the end of the supply ramp
       at every corner, and every binding row held at ``ss_cold``. ``make
       headroom`` at commit d6c6983 found the loop giving out only under
       1.40 V at ``ss_cold`` (``doc/headroom.md``).
   * - R1. The primitives configuration could never pass
     - blocker
     - ``signoff`` fails an analog configuration that has corners but no
       binding row measured by a testbench. The locked pending list allowed no
       row for this, so CI would fail even with every primitive clean.
     - Binding rows ``mirror_n_ratio`` and ``mirror_p_ratio`` (at most 1%
       ratio error at 10 uA over the output range) and ``pnp_dvbe`` (at most
       1% against two kit devices at 8:1). The locked pending list allows
       these rows until their cells are built.
     - ``signoff run signoff/primitives.toml`` in CI.
     - Covered. The configuration has its binding rows, each measured by
       its own testbench on the extracted test cell. In ``signoff run
       signoff/primitives.toml`` on the cells of commit 49b67a4,
       ``mirror_n_ratio`` was 0.095 to 0.138%, ``mirror_p_ratio`` 0.088 to
       0.175% and ``pnp_dvbe`` 0.019 to 0.229%, against 1%. The run ends
       in ``SIGNOFF OPEN`` only on ``cap_ratio``, whose capacitor array is
       not built yet and which ``signoff/pending`` lists.
   * - R2. The unit check of ``signoff`` rejects a good offset and a fast
       start-up
     - serious
     - ``signoff`` takes a one-sided figure between 1e-4 and 10^-1.5 of a
       milli-prefixed limit for a wrong unit, so a good offset of 1 to 30 uV
       against 1 mV, or a 20 ns start-up against 50 us, fails. The
       ``ratio_mirrored`` fault would then fail without the fault too.
     - The dc and startup testbenches list ``vos_mv`` and ``startup_us`` in
       ``as_printed`` (the plan of record, "Testbenches").
     - ``signoff run signoff/doublet.toml`` at four corners, and the
       ``ratio_mirrored`` fault on a clean copy.
     - Covered. The dc testbench lists ``vos_mv`` and the startup
       testbench lists ``startup_us`` in ``as_printed``. In ``signoff run
       signoff/doublet.toml`` at commit c30ea0c, ``vos_mv`` was 6.1e-10 to
       6.6e-8 mV and ``startup_us`` was 0 at all five corners, and both rows
       were met. In the same run the ``ratio_mirrored`` fault was caught by
       ``offset_systematic`` (39.1 to 66.3 mV) on a copy while the row held
       on the project.
   * - R3. The distortion floor rule voided the harmonic signature
     - serious
     - HD2 of the symmetric doublet is numerical residue (-198.7 dBc at tt and
       10 mV) only 8 dB above the floor of the method, so a floor 20 dB below
       every printed figure cannot be met. The sig testbench then errors, and
       rows 2 and 3 lose their values at all four corners.
     - The floor must lie 20 dB below the limit of every row the testbench
       serves (below -80 dBc). A figure under the floor prints as the floor,
       as an upper bound, and ``hd2_dbc`` is printed only in mismatch runs
       (the plan of record, "Testbenches").
     - Post-processing tests of the sig testbench (a floor just above
       -80 dBc, a figure under the floor), and the sig testbench at four
       corners.
     - Covered. The sig testbench measures its floor on a 10 kohm resistor
       across the input in every record and errors above -80 dBc. Its tests
       hold a floor at -79.5 dBc (refused), one just below (accepted) and a
       figure under the floor (printed as the floor, with a log line). In
       ``signoff run signoff/doublet.toml`` at commit c30ea0c the worst floor was -135.2 dBc at every corner.
   * - R4. The noise margin came from tails in triode
     - serious
     - The first feasibility deck biased the cascode so that a 2/8 um tail
       sat in triode at 7.1 uA instead of 10 uA. With every tail in
       saturation the excess is 2.25 to 2.65 dB at tt and 2.96 dB for 4/4 um
       at ``ss_cold``, against 3 dB.
     - The common mode was raised from 1.1 to 1.2 V and the estimates were
       redone with saturated tails. Row 4 is named the first design risk, and
       the noise testbench prints each device's share at 1 MHz and logs each
       tail's vds and vdsat (the plan of record, "The doublet" and "Budgets").
     - The noise testbench at four corners, with its breakdown in the log.
     - Covered. The noise testbench prints every device's share at 1 MHz,
       grouped by the nets of the extracted devices, and logs the tail drain
       voltages. The tails are now single 6/8 um devices without cascodes
       (``doc/characterisation.md``). In ``signoff run signoff/doublet.toml`` at commit c30ea0c, with the PTAT
       sources in place, the excess was 2.28 to 2.80 dB, worst at
       ``ss_cold``, where the two tails hold 21.0% of the
       doublet's output noise power. The tail vdsat comes from the schematic
       sweep (``doc/tail_sweep.md``), because ``signoff`` renumbers the
       extracted devices.
   * - R5. The tails cannot reach twice nominal at ``ss_hot``, and the bias
       testbench would hide it
     - serious
     - At ``ss_hot`` a 2/8 um cascoded tail reached only 5.64 to 14.32 uA, a
       span of 2.54:1. A testbench that takes the reached currents as given
       reports 1.27% and passes row 5.
     - The bias testbench errors unless its end points lie within 2% of 0.5
       and 2 times the measured nominal tail. The plan names ``ss_hot`` at
       twice nominal as the tightest headroom of the tails (the plan of
       record, "Bias" and "Testbenches").
     - A post-processing test with a span just short of 4:1, and the bias
       testbench at four corners.
     - Covered. ``tests/test_bias_post.py`` refuses a tail 2.5% short of
       twice nominal, and in ``signoff run signoff/doublet.toml`` at commit c30ea0c every corner spanned 3.986 to 4.010:1.
   * - R6. Row 5 has almost no margin at ``ff_cold``
     - serious
     - With a W = 20 um, L = 1 um unit and ideal tails, Gm per tail current
       at 20 uA per tail is 4.9 to 5.0% below its value at 10 uA at ff and
       -40 C. The limit is 5%.
     - The unit needs W/L of at least 40 (4.5% in the same run), and row 5
       is named the second design risk (the plan of record, "The doublet").
     - The bias testbench at ``ff_cold``.
     - Covered. The unit finger is now 40/0.5 um (W/L of 80), which the
       schematic sweep puts 0.55% lower at ``ff_cold`` than 40/1 um. In
       ``signoff run signoff/doublet.toml`` at commit c30ea0c row 5 was 3.83% at ``ff_cold``, its worst corner.
   * - R7. ngspice drops the temperature coefficient of res_xhigh_po
     - serious
     - The resistor reads 23.65 kohm at -40, 27 and 125 C, although the model
       card declares a tc1 of about -2.5e-3/K. The real PTAT current is then
       1.28 times the simulated one at 125 C and 0.85 times at -40 C, a Gm
       spread of about 43% against the 10% ``gm_drift`` row.
     - The drift testbench replaces the resistor by a plain one carrying the
       card's tc1 and tc2. Its result is the drift figure of the datasheet,
       and the tail headroom is sized for the current it implies. A composite
       resistor that cancels the drift is left to the designers (the plan of
       record, "Bias").
     - The drift testbench, and a headroom run at ``ss_hot`` with the
       corrected current.
     - Covered. ``make drift`` (``doc/drift.md``) reruns the drift testbench
       at 1.62, 1.80 and 1.98 V with the res_xhigh_po segment of the PTAT
       resistor replaced by a plain resistor of the kit's 25 C value that
       carries the card's tc1 and tc2, and its figure is the datasheet's.
       ``make headroom`` (``doc/headroom.md``) makes the same replacement and
       drives the doublet's tails to twice that nominal at ``ss_hot`` and
       ``ss_hot_low``. The resistor is now a composite whose res_high_po part
       cancels the drift (M3).
   * - R8. The release rule and the pending list
     - minor
     - The pending list names parts of later releases and a miss that can
       never leave, so release 0.1 could never be cut alone under the rule.
       A ``[[fault]]`` aimed at row 3 would never be caught, and the wide
       ``doublet:faults`` row it keeps open would hide a regression of
       another fault.
     - None to the rule, which is the specification's. Releases 0.1 and 0.2
       are the order of work, and a release is cut only when the list holds
       nothing but rows shown out of reach. The row-3 expectation is a pytest
       case and not a ``[[fault]]`` (the plan of record, "Releases").
     - The lock check of every ``signoff run``, and keeping each pending row
       as narrow as its failing items.
     - Covered. The four ``[[fault]]`` entries of ``signoff/doublet.toml``
       are the specification's ``ratio_15_8``, ``ratio_mirrored``,
       ``open_finger`` and ``no_guard_ring``, and each was caught by the item
       it names in ``make test`` at commit 8eb6eb3, so the pending list holds
       no ``doublet:faults`` row. The row-3 expectation is
       ``tests/test_fault_row3.py``, whose only row is
       ``misses:ratio_mirrored_row3``.
   * - B1. A tail sized for row 4 cannot reach twice nominal at ``ss_hot``
       by a fixed ``itune``
     - serious
     - At ``ss_hot`` the pair's sources sit at 0.644 V at 23.2 uA per tail,
       while a cascoded 4/4 um tail needs 0.728 V. An ``itune`` set open
       loop reached only 1.49 to 1.88 times nominal against the 1.96 the span
       check needs, so ``gm_tracking`` has no value there.
     - The bias testbench sets each point by the measured tail. It steps
       ``itune`` in a fixed number of bisection steps until the tail is within
       1% of its target, and errors at the bound of ``itune`` or when the
       steps run out. A 4/6 um tail with a 4/1 um cascode reached twice
       nominal this way with Gm per tail current 2.4% off (the plan of record,
       "Bias" and "Testbenches").
     - A post-processing test in which the bound is reached, and the bias
       testbench at ``ss_hot``.
     - Covered. The bias testbench bisects ``itune`` in at most 24 steps
       between -0.9 and 4 times the nominal tail, and its post refuses an
       ``itune`` at either bound and a tail off its target when the steps
       ran out. In ``signoff run signoff/doublet.toml`` at commit c30ea0c every point converged in 6 to 10 steps, and at
       ``ss_hot`` the tail reached 30.0 uA with row 5 at 2.09%.
   * - B2. The CI budget did not close on two cores
     - serious
     - ``hd2_mismatch`` runs the sig deck in each of 40 samples, and one
       13-amplitude signature took 52 s on one core before extraction. The
       sig testbench alone would cost 38 to 70 core-minutes, and a run of 40
       minutes on 8 cores takes up to 160 minutes on 2.
     - The budget is 50 minutes on two cores (``taskset -c 0,1 make test``),
       about 22 on 8. Mismatch runs record only the -40 dBV point, found from
       the kit's ``MC_MM_SWITCH``, and the CI signature has at most seven
       amplitudes plus the 10 mV point (the plan of record, "Budgets").
     - The CI time on two cores in each closing note.
     - Covered. The sig testbench reads ``MC_MM_SWITCH`` through a resistor
       of value 1 + ``MC_MM_SWITCH`` and runs only the 10 mV record in
       mismatch runs. The CI signature has seven amplitudes plus 10 mV, and
       the CI time on two cores is in each closing note.
   * - B3. Stale figures in the plan
     - minor
     - The plan still asked for a floor below every printed figure, named
       ``ss_cold`` as the worst case of the tails, sized the core for a
       20 um unit and used the typical coefficient for the ``ss_hot``
       current.
     - All four were corrected, and the floor rule now stands once, in the
       testbench definitions (the plan of record, "Testbenches").
     - The design review, finding B3. It is a change to the plan's text and
       needs no test.
     - Covered.
   * - B4. The 10 mV HD3 residual was given a false cause
     - minor
     - An eight times wider unit moved the doublet's HD3 at 10 mV only from
       -82.8 to -84.2 dBc, and ``ss_cold`` in weaker inversion was 6.7 dB
       worse than tt. The residual is therefore not moderate inversion.
     - The plan attributes it to the kit's slope factor changing with
       current, shown by n fitted at two currents, or says the cause is not
       established (the plan of record, "Independent checks").
     - The model comparison in the characterisation tests, and the datasheet
       caption.
     - Partly covered. The cause is established on the extracted cells:
       the dc testbench measures the slope factor of a unit finger at 0.5, 1
       and 2 times its share of the tail (1.418, 1.452 and 1.494 at tt), and
       the sum-of-tanh model with n varying that way gives -85.9 dBc for the
       doublet at 10 mV against -83.2 dBc simulated, where a constant n gives
       a notch at -125.5 dBc (``python -m kritanh.analysis.model_check`` on
       ``signoff run signoff/doublet.toml`` at commit c30ea0c). The datasheet caption comes with the datasheet.
   * - S1. Hot tail headroom is signed off at far less current than the
       silicon will carry
     - serious
     - At ss, 1.62 V and 125 C the bias testbench stops at 23.2 uA, twice the
       simulated 11.6 uA tail, while the plan's own estimate of the real tail
       is 15.2 uA (30.3 uA at twice nominal) and about 17 uA (34 uA) with
       typical resistors. Only the drift testbench carries the card's
       coefficient, so row 5 can pass while the real 4:1 range fails (the
       plan of record, "Bias", "Corners" and "Testbenches").
     - At 125 C the bias and noise testbenches must run with a resistor that
       carries the model card's tc1 and tc2. Both must also run at ss, 1.62 V
       and 125 C with low passives.
     - The dc, sig, noise and bias testbenches, which add to ``itune`` the
       current that the card's tc1 and tc2 would add to each PTAT source,
       the project's own corner ``ss_hot_low`` (ss, 1.62 V, 125 C, low
       passives) in ``signoff/doublet.toml``, and ``make headroom``.
     - Fixed. The tails are single 6/8 um devices without cascodes, fed by a
       diode of the same size, so the reference node stays well under the
       supply. Each top now carries its own PTAT source, whose resistor
       ngspice simulates without its coefficient, so the testbenches add
       the missing current from ``benches/tc_makeup.sch``, estimated from
       10 uA at tt and 27 C scaled with absolute temperature over the
       corner's sheet resistance. ``make headroom`` checks that estimate
       against a run with plain resistors carrying tc1 and tc2
       (``doc/headroom.md``) and drives the tails to twice the nominal that
       those resistors give. ``doc/characterisation.md`` holds the rows
       at ``ss_hot`` and ``ss_hot_low`` from ``signoff run
       signoff/doublet.toml`` at commit c30ea0c.
   * - S2. An oscillating bias loop passes the startup row
     - serious
     - An under-compensated amplifier-driven PTAT loop could cross 90% of its
       final tail at 8 us and then swing by 30% without end. A start-up time
       taken at the first crossing passes, although the row requires the
       tails to hold 90% (the plan of record, "Testbenches" and "Bias").
     - The startup testbench must time start-up to the last moment either
       tail is below 90% of its final mean. It must fail if the ripple of
       either tail exceeds 1% over the last 100 us.
     - The startup testbench.
     - Covered. ``kritanh/analysis/startup.py`` times start-up to the last
       moment either tail is under 90% of its final mean over the last
       100 us, fails on a ripple over 1% there, and fails when a final
       tail is under half the nominal of the corner. Its tests include a
       tail that crosses 90% at 8 us and then swings by 30%
       (``tests/test_startup_post.py``). The PTAT source is self-biased
       without an amplifier, and the startup testbench found a ripple of
       0.0002% or less at every corner at commit c30ea0c.
   * - D1. The dc testbench's mismatch samples find other states of the
       PTAT loop
     - serious
     - Under the settings that ``signoff`` gives ngspice, the dc sweep left a
       top at 0.1 uA or about 195 uA against 20 uA in samples 9, 19, 23, 38
       and 40 of 40, ``gm0_ref_us`` spread from 1.5 to 2131 uS, and the row
       ``offset_mismatch`` was still printed as met (the design review,
       "Found at the review of release 0.1").
     - Find every equilibrium of the loop and its stability, mend the design
       if a third state holds, and make the dc post refuse a sweep whose tail
       sums depart by more than 1%.
     - ``make ptat-loop`` (``kritanh/study/ptat_loop.py``, report in
       ``doc/ptat_loop.md``), the dc testbench's started-state transient and
       tail-sum checks (``kritanh/analysis/dc.py``,
       ``tests/test_dc_post.py``), and ``make startup-mismatch``.
     - Covered. ``make ptat-loop`` found one equilibrium besides zero
       current, stable, in ``ptat`` alone at the five corners and in both
       extracted tops at the five corners and in the 40 samples, and every
       top came back within 1% after a 20 mV kick either way. It repeated
       the earlier sweep and found the same five samples, each on a state in
       which one res_xhigh_po segment of the model carries 3.5 to 3.7 GV,
       which no silicon resistor can hold (``doc/ptat.md``, "Equilibria"). The design was not changed. The dc testbench now runs
       without the node shunt, and its post refuses a tail sum that departs
       by more than 1% along the sweep or from the state after a supply
       ramp. ``signoff sim signoff/doublet.toml dc --samples 40`` on this
       deck (commit f1d7a3b) gave ``gm0_dbl_us`` of 161.2 to 197.1 uS (sigma 9.26) and
       ``gm0_ref_us`` of 246.5 to 292.4 uS (sigma 12.0), with every tail sum
       within 0.23% along its sweep. The remaining spread is the PTAT
       source's own mismatch (sigma 5.4% of the tail), so 15 doublet
       samples and 11 reference samples lie more than 5% from tt.
   * - D3. Gm drifts with temperature far past the stretch row
     - serious
     - Gm spreads by 57.2% from -40 to 125 C with the card's coefficients on
       res_xhigh_po and by 20.0% in the signoff drift testbench, against
       10%. With a flat resistor the tail rose 2.01 times against 1.71 times
       in absolute temperature. A split trial put the excess in the loop's
       copies M4 to M3 and M2 to M1, and found the pnp core PTAT to 0.2% once
       every drain was matched.
     - Make the split a run of the project, then mend the loop and its
       output from it (the plan of record, "Bias held over temperature and
       supply"). The resistor's own coefficient is the next step.
     - ``make ptat-split`` (``kritanh/study/ptat_split.py``, report in
       ``doc/ptat_split.md``), ``make drift`` and the drift testbench of
       ``signoff run signoff/doublet.toml``.
     - Covered. ``make ptat-split`` on the self-biased source of commit
       49b67a4 reproduced the trial, schematic and extracted alike: M4 as an
       ideal copy took 64 to 71% of the temperature excess, M2's held drain
       34%, and all three copies together left an output ratio of 1.715
       against 1.708. The loop is now held by an amplifier, which matches the
       drains of M3 and M4 (``doc/ptat.md``). The flat-resistor output now
       rises 1.701 to 1.702 times at 1.62, 1.80 and 1.98 V, within the
       1.66 to 1.76 target, and the extracted doublet's tail 1.708 times in
       the drift testbench, whose Gm spread fell from 20.0% to 4.6%
       (``make ptat-split`` and ``signoff run signoff/doublet.toml`` at
       commits 445632b and 97cc1d0). The composite resistor of M3 then
       cancels the rest: ``make drift`` gives 2.14, 2.15 and 2.16% at 1.62,
       1.80 and 1.98 V with the card's coefficients (before 44.6, 44.7 and
       44.7%), and the signoff drift testbench 2.83% at 1.80 V, so
       ``misses:gm_drift`` has left ``signoff/pending`` (``make drift`` at
       commit 5513bd6).
   * - M1. The fixes named for lowering the reference diode cannot lower it
     - serious
     - At ``ss_hot_low`` with twice the nominal tail the reference node is the
       tails' own gate, 1.35 V, and a wider diode fed more current sits at
       the same voltage. A copy that stacks over that node has only 0.27 to
       0.35 V.
     - Drop those fixes, fill in the headroom table by run at ``ss_hot_low``
       and ``ss_cold``, nominal and twice nominal, and use only a copy that
       fits.
     - ``make headroom`` (``doc/headroom.md``) and row 5 at ``ss_hot_low``.
     - Covered. Nothing stacks over the reference node. The amplifier holds
       the loop's own drains, and the output M5 stays a single device whose
       drain is the reference node. ``make headroom`` gives the table for the
       source before and after (``doc/ptat.md``, "Headroom"). At
       ``ss_hot_low`` and twice the tail the reference node is 1.244 V and
       M5 has 0.376 V against a model vdsat of 0.155 V with the composite
       resistor (``make headroom`` at commit d9dcf5b), against 1.371 and
       0.249 V with four res_xhigh_po segments and 1.348 and 0.272 V with
       the self-biased source. Row 5 holds at 3.90% at its worst corner
       (``signoff run signoff/doublet.toml`` at commit 5513bd6).
   * - M2. Mending M5 alone leaves the loop's own supply sensitivity
     - serious
     - M4's and M2's drains follow the supply (at ``ss_cold`` 0.23 to 0.59 V
       and 0.19 to 0.55 V from 1.62 to 1.98 V), so an output-only mend leaves
       the tails moving 5 to 14% over the supply.
     - Split the sensitivity by run before changing anything, then equalise
       the loop's drains (an amplifier-held loop or longer devices) and show
       the equilibria again.
     - ``make ptat-split``, the supply sweep of ``make headroom`` at every
       corner, ``python -m kritanh.study.supply_hand`` and ``make ptat-loop``.
     - Covered. The split of the self-biased source gave M4's copy 38 to 51%
       of the supply change, M2's held drain 19 to 29% and M5's held drain 28
       to 39%, so M5 alone could not have met the 5% target. With the
       amplifier-held loop the output moves by 0.03 to 0.13% from 1.62 to
       1.98 V (before 9.6 to 26.5%), with the composite resistor as with four
       res_xhigh_po segments (``make ptat-split`` at commit d9dcf5b).
       ``python -m kritanh.study.supply_hand`` at the same commit gives
       0.751 %/V at ``ss_hot_low`` against 0.726 %/V by hand from the
       operating point, and a loop gain of 38.7 dB with 70.6 degrees of phase
       margin. ``make ptat-loop`` finds one held equilibrium at every corner
       and in every top, with four res_xhigh_po segments (commit a816763) and
       with the composite resistor (on the cells of 5513bd6,
       ``doc/ptat_loop.md``).
   * - M3. The composite fraction was misstated, and the signoff figure
       cannot choose it
     - minor
     - -2.47e-3 f + 0.514e-3 (1 - f) is zero at f = 0.17, not at a few
       tenths, and the signoff drift testbench reads a few percent for every
       f from 0.1 to 0.4 while silicon would drift by up to 14%.
     - State f as about 0.10 to 0.17, choose it only by ``make drift`` at
       three supplies, and name the departure from the specification's
       description of the source in the datasheet.
     - ``make drift`` at 1.62, 1.80 and 1.98 V (``doc/drift.md``), and the
       datasheet's description of the source.
     - Covered. Four fractions were run with ``make drift``'s study on the
       extracted doublet (``doc/ptat.md``, "Resistor"): f = 0.073, 0.103,
       0.147 and, as built, 0.076, one res_xhigh_po_0p69 segment of 0.52 um
       in series with six res_high_po_0p35 segments of 2.35 um. The drift
       with the card's coefficients was 2.08 to 2.10%, 2.65 to 2.67% and
       4.16 to 4.20% for the first three, and is 2.14 to 2.16% as built,
       while the signoff testbench read 2.3 to 2.9% for all of them. The
       smallest fraction wins, because Gm now bows over temperature and its
       ends balance near f = 0.07, under the 0.10 of the plan. The shortest
       res_xhigh_po_0p69 segment that Magic's generator draws clean, 0.52 um,
       sets f = 0.076. The datasheet says that res_xhigh_po carries about 8%
       of the delta-VBE.
   * - M4. The composite's hand check compared unlike things
     - minor
     - At f = 0.17 the cards give R(125)/R(27) = 1.014 while a kit run gives
       1.051, because ngspice keeps the res_xhigh_po body flat, so a check
       tight enough to catch a factor of 2 fails or is loosened until it
       passes.
     - Compare the cards with the ``make drift`` netlist, and the kit run
       with the cards when the res_xhigh_po body's coefficient is zero.
     - The chain hand checks of ``make drift`` (``doc/drift.md``, "Hand
       checks") and ``tests/test_drift_hand.py``.
     - Covered. ``make drift`` measures the chain of the extracted doublet
       in ngspice and adds it up from the cards at -40 and 125 C. Against
       the ``make drift`` netlist the chain moves by -0.7124% and +2.8041%
       from 27 C, as the cards give to the digit shown, and the kit's
       netlist moves by -2.0837% and +4.2955% against -2.0839% and +4.2959%
       from the cards with the res_xhigh_po body flat. Each must agree
       within 1% of the hand deviation, and a coefficient of twice its size
       or of the wrong sign misses by 46 to 193% of it. The res_xhigh_po
       heads are 0.9% of the chain, so an error in their own coefficient is
       below what check (b) can resolve.
   * - D4. The start-up misses a return after a supply dip
     - serious
     - At ``ss_cold`` the tails took 171.9 us after a dip to 0 V.
     - MSD copies M10's current against MPU.
     - The startup testbench's dip.
     - Covered, 0.56 us at worst (bb95a60).

Checking the table
------------------

You can see the state of every row yourself from a clean checkout. Run
``make test``, which runs the pytest cases, ``signoff run`` on both
configurations and the model check (``python -m kritanh.analysis.model_check``)
on the doublet's run.
CI does the same through ``.ci/run``.

Then read ``signoff/pending``. Every row in it names an item that fails now.
Rows that start with ``unbuilt:`` name parts not yet built, and rows under
``misses:`` name known misses of the project's own tests. A finding listed as
open or partly covered here should have its missing part named there.

For the result of each run, read ``build/signoff/<name>/report.json``, where
``<name>`` is ``primitives`` or ``doublet``. It is the report of the last
``signoff run`` of that configuration.

This table is written by hand and is not checked in CI. Update its rows in the
same change that lands the part that covers them.
