Design review findings
======================

The plan was reviewed before circuit work by reading it against the specification. Each finding below
names the failing case, its severity, the fix taken and the test or run that covers it. A covering test
marked *planned* belongs to a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Stage offsets leave a term in the output that changes when a stage leaves the path. 10 mV of
       stage 1 output offset steps the output by 2.3 LSB while stage 1 is out.
     - serious
     - The offset of each stage is measured and stored with its gain and DAC step. Samples encoded
       without stage k get the difference of the two configurations' offset terms.
     - ``tests/test_model.py``: seeded stage offsets give no output step between the path
       configurations (within 0.25 LSB in mean), and dropping the correction fails. planned: the
       logic bench.
   * - R2
     - At ss_cold all-ones bits sum past full scale and wrap a 12-bit output.
     - serious
     - Sum in at least 14 bits, saturate the output, flag over-range.
     - ``tests/test_model.py``: all-ones and all-zeros bits saturate without a wrap in three path
       configurations. planned: the logic bench.
   * - R3
     - With stage k out, stage k+1's comparator would still see stage k's node.
     - serious
     - One input multiplexer (``inmux``) feeds the MDAC and the comparator of each stage.
     - Removal run of the ``pipeline`` bench at tt: stage 3 out for a few samples, codes against
       the undisturbed record.
   * - R4
     - Unmodelled static error moves model-minus-transistor SNDR by more than 2 dB.
     - serious
     - The model takes cubic residue fits and stage 1's sampling transfer from stage runs.
     - ``tests/test_model.py`` recovers a known cubic; rows ``model_sndr_agreement``,
       ``model_code_agreement`` and ``model_input_error`` (the plan's 0.02 mV of unmodelled error,
       from stage 1's residues in the core) at every corner.
   * - R5
     - The pipeline bench runs past the default run limit.
     - serious
     - The bench starts the core from ``.ic`` values of the CMFB gates, saves the bits, the twenty
       stage outputs (for the common-mode row) and the supply current, runs the stage decks one
       kind at a time beside the core run, and carries ``minutes = 90``. Until commit f86ca8a the
       stage deck ran after the core and this row said that only bits were saved (R42).
     - Run time of the pipeline bench at each corner, in the README.
   * - R6
     - The overload budget left out the previous stage's output offset.
     - moderate
     - Comparator designed to 3 mV sigma, OTA input offset sigma at most 3 mV.
     - ``ota`` bench prints each OTA's input offset, ``comparator`` bench the comparator's.
   * - R7
     - Stage 1's MDAC samples 0.4 ns after its comparator.
     - moderate
     - Stage 1's comparator reads a copy of the input that comparator_hold takes on 100 fF a side
       just after the top plates open, and still strobes when ps falls, so that its kickback stays
       out of the sampled charge (see the design notes). Stage 2 holds its
       comparator input alike for its bypass.
     - Row ``strobe_alignment`` (bench ``frontend``, moving input), at most 0.3 ns.
   * - R8
     - A measured stage drives the ring bus and spare A, 1.4 times its next-stage load.
     - moderate
     - The settle bench runs every stage kind with the ring bus as load. The bus stays one net,
       since every stage settled within the 0.1 % of the ``settling`` row with it as load at every
       corner (worst: the unit stage at ss_cold), so it was not cut into segments. With the wire
       estimates of R39 the unit stage first read 0.1015 % there, and 20 % more current in ota_unit
       met the row again.
     - ``settle`` bench, ring-bus cases.
   * - R9
     - Stage 2 as front end samples on its own early phase.
     - moderate
     - Both input top-plate switches share one input-sampling edge.
     - ``frontend`` bench rows (see R22). Stage 1's stage run holds five DC levels with stage 2
       bypassing it and stage 1 in a zero case, as when it is out, and two ramps for the bypass
       skew. The model takes the bypass transfer as the cubic of those levels less stage 2's own
       sampling transfer from its stage run; the ``model`` bench prints its offset, gain error and
       cubic term. The dynamic distortion of the path stays with ``frontend_hd3_s2``.
   * - R10
     - A standard PMOS passing vrefp at ss_cold has 0.1 to 0.2 V of overdrive.
     - moderate
     - vrefp is switched through low-threshold devices.
     - ``settle`` and ``pipeline`` at ss_cold.
   * - R11
     - A residue step from an unreset output slews for 14 ns at ss_cold.
     - moderate
     - Each OTA output is reset to vcm in its sampling phase.
     - ``settle`` at ss_cold.
   * - R12
     - Ring self-calibration could start before the bias is up.
     - moderate
     - The sequencer waits 20 us after reset and rejects ring results more than 5 % from nominal.
     - planned: logic bench.
   * - R13
     - A same-edge hand-off of each stage's phase select from the logic is never timed.
     - moderate
     - ``clock_gen`` and ``phase_sel`` build the stagger from one request per stage.
     - Removal run of the ``pipeline`` bench at tt; planned: logic bench for the swapped-stage bit
       capture.
   * - R14
     - The pass time assumed no ring recalibration.
     - minor
     - A pass is about 8,200 periods; the model warms up two passes.
     - ``model`` bench: two passes of warm-up before its record, passes to convergence printed.
   * - R15
     - A start time counted from the start of a slow ramp fails by construction.
     - moderate
     - The start time is counted from the end of the ramp, for 1 us and 100 us ramps.
     - ``bias`` bench.
   * - R16
     - Stage 1's OTA noise was missing from the noise budget.
     - minor
     - The noise budget lists every term.
     - ``model`` bench: ``.noise`` of each stage kind, printed as an estimate.
   * - R17
     - No transistor run takes a stage out, so a crossed bypass pair or a wrong swap edge would pass
       every row while the output is wrong for about 512 periods in each pass.
     - serious
     - The ``pipeline`` bench at tt takes stage 3 out through its control lines in a second core
       run beside its record, hands its last residue to the ring and returns it, and compares every
       code with the record's ten-stage code of the same sample.
     - Rows ``removal_code_error`` and ``removal_misplaced`` (stage 3). Runs for an even stage and
       for stage 1, and the comparison with the model, are listed in ``signoff/pending``.
   * - R18
     - The ring's fixed-point iteration diverges for the spares' common offset. Each spare's residue
       is read by both spares, so their offsets add o/(G - 1) = 1.11 o to the reading, and the update
       overshoots by 11 % with alternating sign.
     - serious
     - The ring calibration solves the two spares' offsets from two linear equations, or damps the
       update by one half, and its stop test includes the offsets.
     - ``tests/test_model.py``: seeded common offsets of the spares converge, and the plain update
       raises. planned: the logic bench.

Review of the first-cut design
------------------------------

The first-cut converter was reviewed as at a design review, with short benches run at the locked
corners and at crossings of the specification's ranges, and its fixes were reviewed again by
reading (R31 to R35).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R19
     - With a moving input, a 1 ns largest step moved stage 1's residue by up to 3.3 mV at ff_hot,
       and the SNDR read 54.3 dB against 59.1 dB for an ideal quantiser with the same weights.
     - serious
     - A dummy PWL source puts a corner every 0.1 ns from 0.5 to 5 ns after every clock edge, so
       each top-plate opening and strobe is taken with a 0.1 ns step.
     - Step study at ff_hot (``doc/step_study.rst``): 57.92 dB at 0.1 ns and at 0.05 ns, every bit
       equal; on commit 311330a 58.75 dB at both, every bit equal.
   * - R20
     - With bits 8 to 10 held constant the SNDR stays above 40 dB, so a dead comparator in a late
       stage signs off.
     - serious
     - Own row ``code_error``: largest code against the fitted input, at most 0.5 LSB at every
       corner.
     - ``code_error`` row; unit test ``test_code_error_sees_a_dead_last_stage``. No planted fault
       on the pipeline bench, since a fault reruns its row at every corner (R5).
   * - R21
     - The removal run never runs the removed stage's calibration cases, so the technique is
       not run on transistors.
     - serious
     - A removal-and-measure bench with the ring digitising each calibration residue.
     - planned: listed in ``signoff/pending`` with the model and the calibration logic.
   * - R22
     - While stage 1 is out, stage 2 samples the input through a plain transmission gate: HD3
       -43.7 dBc at 4.84 MHz at ss_cold, and stage 2 samples 0.6 ns (tt) to 1.6 ns (ss_cold)
       after stage 1.
     - serious
     - Stage 2's input-sampling network is a half-size copy of stage 1's: a bootstrapped bypass
       switch of twice stage 1's on-resistance (``bootstrap_bypass``) onto the bottom plates, and
       top-plate buffers of half stage 1's drive on the same edge. ``inmux`` now feeds only the
       comparator, so it still sees the same input as the MDAC (R3).
     - Bench ``frontend`` (4.84 MHz, 64 samples): rows ``frontend_skew`` (0.035 ns worst),
       ``frontend_hd3_s1`` and ``frontend_hd3_s2`` (-75.3 dBc worst), and
       ``bootstrap_bypass_on_resistance``.
   * - R23
     - At ff and ss, 1.71 V, 85 C, gain at 0.4 V a side fell to 41 dB, and stage 1's residue lay
       2.7 mV below G x - D.
     - serious
     - PMOS fold sources and cascodes at vdsat of 0.15 V or less, cascode gates from narrow diodes
       that follow the overdrive.
     - Rows ``ota_gain_swing``, ``ota_gain_swing_hot_low_supply`` (61.7 dB worst) and
       ``settle_static_error``.
   * - R24
     - Bootstrap stress 1.954 V at ss, 1.89 V, -40 C.
     - serious
     - A 3 by 3 um MIM on the control node, which phi coupling had lifted 67 mV above vdd, and
       a wider bottom-plate discharge device: 1.924 V.
     - Row ``bootstrap_stress_cold_high_supply``.
   * - R25
     - Early-phase lead 0.4965 ns at ff, 1.89 V, -40 C.
     - serious
     - Lead inverters lengthened to centre the lead in its window (0.527 and 0.947 ns at the two
       ends). Delays that track the corners better were tried and spread more.
     - Rows ``clock_early_lead_cold_high_supply`` and ``clock_early_lead_hot_low_supply``.
   * - R26
     - The CMFB removed 40 to 45 % of a common-mode error a period, and the outputs floated to
       1.52 V while rst was high.
     - moderate
     - Refresh capacitors six to sixteen times the sense capacitors, CMFB start at 0.65 V, and
       rst holds every stage in its sampling phase.
     - Rows ``pipeline_common_mode``, ``settle_common_mode`` and ``phase_reset_state``; the
       pipeline bench prints the forced-bit runs' common mode too.
   * - R27
     - At ss_cold, 10 uV past the trip point, q fell to 0 V and back on a repeated decision.
     - moderate
     - Each output buffer's PMOS takes its source from the opposite StrongARM output, so set or
       clear rises only on a resolved decision.
     - Row ``comparator_hold``.
   * - R28
     - Unit OTA offset sigma 3.13 mV against the 3 mV budget.
     - moderate
     - Input pairs resized.
     - Rows ``ota_offset_s1``, ``ota_offset_s2`` and ``ota_offset_unit`` (30 samples).
   * - R29
     - A mismatch sample stopped in BSIM4's parameter check on a device at a model bin edge.
     - kit trap
     - Every OTA device at least 3 % from a bin edge.
     - Whole-pipeline mismatch runs (``make mismatch``), see the README.
   * - R30
     - CI peaked at 23.1 GB with nothing capping concurrency.
     - moderate
     - The forced-bit runs of the three stage kinds share one deck, the settle bench runs one deck
       a case, and ``signoff run`` takes six jobs. ``.ci/run`` prints its wall time and peak
       memory.
     - The CI run recorded in the README.
   * - R31
     - The bypass alone cannot bring stage 2 within 0.1 ns of stage 1.
     - serious
     - See R22. Stage 1's first top-plate buffers were doubled so that stage 2's are an exact
       half-size copy; with equal buffers stage 2 sampled 0.096 ns early at ss_cold.
     - See R22.
   * - R32
     - A cascode bias alone cannot make headroom at 1.71 V.
     - serious
     - See R23.
     - See R23.
   * - R33
     - A drawn comparator's systematic offset is shared by all twelve stages.
     - serious
     - Mirror-symmetric comparator layout.
     - Row ``comparator_systematic_offset`` in ``signoff/comparator.toml`` (extracted, at most
       1 mV at every corner).
   * - R34
     - ``at`` reaches no process or resistor-capacitor crossing.
     - moderate
     - ``benches/crossings.toml`` adds sf, fs and opposite R and C corners, and ``make crossings``
       runs the short benches there. The one case that failed there, the settle bench's output
       common mode at sf and fs (14.55 mV), was mended in ota_s2 and ota_unit and is kept in
       ``signoff/crossings.toml``, a configuration with two crossing corners of its own.
     - ``doc/crossings-blocks.md``, ``doc/crossings-stage.md`` and ``doc/crossings-frontend.md``;
       row ``settle_common_mode_crossed`` in CI.
   * - R35
     - Whole-core removal runs at three corners would not fit CI's memory.
     - moderate
     - Whole-core removal runs at tt only.
     - ``removal_code_error`` and ``removal_misplaced`` rows at tt.

Review of the corners work
--------------------------

The converter with stage 1's OTA, capacitor array and comparator drawn was reviewed again, with a
clean-clone CI run, the extraction of ota_s1 and the comparator, and whole-pipeline runs at further
inputs, crossings and mismatch seeds. The work orders for the model, the logic and the datasheet
were then read against the plan (R48 to R53), and the port table against a removal run (R54).

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R36
     - ``ota_s1_systematic_offset`` was a DC point of a capacitance-only extraction and read the
       schematic's mirrored halves (1e-9 mV), so it could not fail.
     - serious
     - Stage 1's output offset (r(0,-) + r(0,+))/2 from clocked forced-bit cases around the drawn
       OTA and capacitor array, both extracted in one analog configuration, divided by the stage
       gain. The DC row is deleted.
     - Rows ``stage1_offset`` (at most 1 mV) and ``stage1_offset_common_mode`` in
       ``signoff/ota_s1.toml``, every corner.
   * - R37
     - No bench showed the CMFB starting. From 0 V on its gate stage 1's output common mode was
       70.8 mV off at the settle bench's read (tt).
     - moderate
     - A clock-loss detector in every OTA connects the CMFB gate to the replica level while the
       amplify phase is absent (rst or a stopped clock).
     - ``cmfb_startup`` bench and row, from 0 V and from vdd on every CMFB gate after a supply
       ramp, every corner.
   * - R38
     - Three whole-pipeline mismatch seeds read 13.0, 8.8 and 11.9 mV of output common-mode error.
     - serious
     - Replicas of three copies and a longer tail family in ota_s2 and ota_unit, larger reference
       diodes in ota_s1.
     - Rows ``cmfb_common_mode_s1``, ``_s2`` and ``_unit``: 30 samples, sigma at most 3 mV.
   * - R39
     - ota_s2 and ota_unit carried no wire load on internal nodes, while the drawn ota_s1
       extracts 542 fF on each fold node.
     - serious
     - Every internal net of ota_s2 and ota_unit carries ota_s1's extracted wiring per um of device
       width on the same net, times its own width there.
     - ``ota`` and ``settle`` benches at every corner. The unit stage's settling at ss_cold then
       missed 0.1 %, and ota_unit was given 20 % more current.
   * - R40
     - The early lead had 5 % of margin at ff, 1.89 V, -40 C on nodes without wire load.
     - moderate
     - Wire estimates on every node of the delay. The lead is the difference of two branches from
       one tap: a late branch of 1/2 um stages into gate capacitors and an early branch of stacked
       0.42/0.84 um stages at L 0.18 um, whose delays move with supply and process in step. It
       spans 0.612 ns (ff, 1.89 V, -40 C) to 0.823 ns (ss, 1.71 V, 85 C), 22 % and 18 % inside the
       window (spread 1.35, against 1.58 for the inverter chain). The price is mismatch: the lead's
       30-sample sigma is up to 0.039 ns (0.006 to 0.008 ns before), and the extreme samples lie
       4.5 % inside 1 ns and 9.7 % inside 0.5 ns.
     - Clock rows at the two crossings and ``clock_early_lead_mismatch_low`` and ``_high``
       (30 samples, every sample).
   * - R41
     - Flipping the sign of the offset term in ``measure.encode`` or doubling it in
       ``measure.weights`` left every test passing.
     - serious
     - Known-answer tests with nonzero offsets, removal encoding on synthetic bit traces, worst
       picks in both orders, garbled files and logs, and a two-pole loop for the phase-margin
       formulas.
     - ``tests/test_measure.py``, ``tests/test_core.py``, ``tests/test_ngspice.py``,
       ``tests/test_ota_loop.py``; both slips fail two tests each.
   * - R42
     - The README's results table labelled rows that simulate extracted cells as schematic, and R5
       said the stage deck ran beside the core.
     - moderate
     - The table names the extracted cells under each figure, and R5 is corrected.
     - README.
   * - R43
     - CI took 39 min 3 s, the pipeline bench up to 38.3 minutes of its 45.
     - moderate
     - The stage decks run one kind at a time beside the core. A coarser breakpoint grid saves at
       most 13 % of the pipeline's time (``doc/step_study.rst``) and was not taken.
     - CI's printed wall time, peak memory and summed run times.
   * - R44
     - ``make tt``, ``make mismatch`` and ``make step-study`` could not run from a clean clone.
     - minor
     - The layout is their prerequisite.
     - The targets.
   * - R45
     - The control timing exists only in bench code and the port names are not whole words.
     - moderate
     - planned: the datasheet's timing chapter before the logic.
     - planned: logic bench and technique run.
   * - R46
     - The pipeline and removal benches imported each other; the removal run was fixed to stage 3
       with ring parity always high, the ring's bits weighted with the nominal unit stage, and the
       spares' calibration inputs never driven.
     - moderate
     - ``benches/core.py`` builds the core deck and the schedule of any stage's removal and
       return, its four calibration cases with the ring's loads, and the spares' own cases, and
       reads the record's bits once. The removal run weights the ring's bits with the spares'
       parameters from their own cases in the same transient.
     - ``tests/test_core.py``; rows ``removal_code_error`` and ``removal_misplaced``.
   * - R47
     - The OTA offset rows ran at tt only; the OTA bench omitted stage 2's comparator_hold from
       stage 1's load; ota_s1's reference devices had no dummies; CLD loaded every unit OTA; the
       bootstrap switch's protection device was minimum length.
     - minor
     - Offset rows at ss_cold and ff_hot; stage 1's load in the OTA bench is stage 2's inmux and
       comparator_hold and stage 3's bypass inmux (stage 2's next stage, a unit stage, holds no
       comparator input); CLD in stage 10 only; protection device 9/0.35 um. Dummies at both
       ends of every ota_s1 row that ends in a bias reference, and the routing channels beside
       outp and outn mirrored: their extracted wiring differs by 0.04 fF (1.08 fF before).
     - ``ota_offset_*`` rows at every corner; ``bootstrap_stress_cold_high_supply``;
       ``stage1_offset`` and ``stage1_offset_common_mode`` on the extracted cell; DRC and LVS of
       ``signoff/ota_s1.toml``.
   * - R48
     - The model had no sampling instant, while the record's input moves up to 5.8 LSB/ns.
     - serious
     - Stage 1's stage run measures its effective sampling instant on two ramps with stage 2 on
       its own phase, as in conversion, and stage 2's bypass instant on two more with stage 1 in a
       zero case, as when it is out; the model samples there. Measuring both on the same ramps had
       moved stage 1's instant 36 ps early, and the core sampled 18 to 20 ps later than the model
       at every corner. The stage deck's phases carry 120 fF, which puts stage 1's instant within
       1.4 ps of a deck that carries the core's ten other phase selectors and its clock wires.
       Two crests of the record's sine at the sampling instant, against DC levels of the same
       amplitude, give the sampling network's tracking gain at the record's frequency, by which
       the model scales its input; the stage deck reads residues 1 ns before the edge, as the core
       does.
     - ``model_code_agreement`` and ``model_input_error`` at every corner; ``tests/test_model.py``
       (tracking gain from crests, first-order network).
   * - R49
     - The model rows missed the worst point, fast and slow process at 1.71 V and 85 C.
     - moderate
     - Own rows there.
     - ``sndr_calibrated_ff_hot_low_supply``, ``sfdr_calibrated_ff_hot_low_supply``,
       ``sndr_calibrated_ss_hot_low_supply``, ``sfdr_calibrated_ss_hot_low_supply``.
   * - R50
     - The logic's full sequence (about 3,800 periods before stage 1 returns) cannot drive a
       transistor run.
     - serious
     - planned: a test register in cal_engine.
     - planned: logic bench and reset test.
   * - R51
     - The technique run does not fit CI.
     - serious
     - planned: one stage at tt in test mode in place of the stage 3 removal core; three stages as
       a make target.
     - planned.
   * - R52
     - Stage decks beside four whole cores and a model bench would exceed 18 GB.
     - serious
     - One stage deck at a time beside each core, at most two stage decks of the tree at once
       (each running deck holds one of two lock files), and a job plan in the Makefile's comment
       that adds up to 17.7 GB.
     - CI's printed peak memory (15.4 GB in the clean-clone run of commit bc933be);
       ``tests/test_ngspice.py`` (slots).
   * - R53
     - A later machine may have two cores, and CI's runs added up to about 240 CPU-minutes.
     - serious
     - The job count follows ``nproc``, CI prints the sum of its run times, and the frontend deck
       takes 38 % fewer time points. Gear integration and a looser truncation tolerance saved
       nothing on the core deck (``doc/step_study.rst``); the three records and the removal core
       alone took about 165 CPU-minutes in the CI run of commit bc933be, so the 200 are out of
       reach while every corner has its record (``signoff/pending``).
     - CI's printed run-time sum.
   * - R54
     - The port table gave no timing for rm_k; a fall in stage k's sampling phase corrupts the
       sample that stage k+1 then takes on its bypass.
     - moderate
     - The rm1 to rm10 row states the schedule's timing.
     - ``removal_code_error`` runs this timing.
