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
     - planned: model and logic bench with seeded offsets, the two path configurations agree within
       0.25 LSB in mean.
   * - R2
     - At ss_cold all-ones bits sum past full scale and wrap a 12-bit output.
     - serious
     - Sum in at least 14 bits, saturate the output, flag over-range.
     - planned: logic bench with all-ones and all-zeros bits in both path configurations.
   * - R3
     - With stage k out, stage k+1's comparator would still see stage k's node.
     - serious
     - One input multiplexer (``inmux``) feeds the MDAC and the comparator of each stage.
     - ``removal`` bench: stage 3 out for a few samples, codes against an undisturbed run.
   * - R4
     - Unmodelled static error moves model-minus-transistor SNDR by more than 2 dB.
     - serious
     - The model takes cubic residue fits and stage 1's sampling transfer from stage runs.
     - planned: unit test of the fit on a known cubic, agreement rows at every corner.
   * - R5
     - The pipeline bench runs past the default run limit.
     - serious
     - The bench saves only bits and supply current, runs the forced-bit decks beside the core run,
       and carries ``minutes = 45``.
     - Run time of the pipeline bench at each corner, in the README.
   * - R6
     - The overload budget left out the previous stage's output offset.
     - moderate
     - Comparator designed to 3 mV sigma, OTA input offset sigma at most 3 mV.
     - ``ota`` bench prints each OTA's input offset, ``comparator`` bench the comparator's.
   * - R7
     - Stage 1's MDAC samples 0.4 ns after its comparator.
     - moderate
     - Stage 1's strobe matched to the MDAC's sampling instant within 0.3 ns. The comparators now
       strobe when ps falls, about 0.7 ns after the top plates open, to keep their kickback out of
       the sampled charge (see the design notes).
     - not covered yet: listed in ``signoff/pending``.
   * - R8
     - A measured stage drives the ring bus and spare A, 1.4 times its next-stage load.
     - moderate
     - The settle bench runs every stage kind with the ring bus as load.
     - ``settle`` bench, ring-bus cases.
   * - R9
     - Stage 2 as front end samples on its own early phase.
     - moderate
     - Both input top-plate switches share one input-sampling edge.
     - planned: the model carries stage 2's front-end distortion and skew.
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
     - ``removal`` bench; planned: logic bench for the swapped-stage bit capture.
   * - R14
     - The pass time assumed no ring recalibration.
     - minor
     - A pass is about 8,200 periods; the model warms up two passes.
     - planned: model bench.
   * - R15
     - A start time counted from the start of a slow ramp fails by construction.
     - moderate
     - The start time is counted from the end of the ramp, for 1 us and 100 us ramps.
     - ``bias`` bench.
   * - R16
     - Stage 1's OTA noise was missing from the noise budget.
     - minor
     - The noise budget lists every term.
     - planned: ``.noise`` estimate for the model.
   * - R17
     - No transistor run takes a stage out, so a crossed bypass pair or a wrong swap edge would pass
       every row while the output is wrong for about 512 periods in each pass.
     - serious
     - The ``removal`` bench takes stage 3 out through its control lines, hands its last residue
       to the ring and returns it, and compares every code with a ten-stage run of the same input.
     - ``removal`` bench (stage 3). Runs for an even stage and for stage 1, and the comparison with
       the model, are listed in ``signoff/pending``.
   * - R18
     - The ring's fixed-point iteration diverges for the spares' common offset. Each spare's residue
       is read by both spares, so their offsets add o/(G - 1) = 1.11 o to the reading, and the update
       overshoots by 11 % with alternating sign.
     - serious
     - The ring calibration solves the two spares' offsets from two linear equations, or damps the
       update by one half, and its stop test includes the offsets.
     - planned: model and logic bench with seeded common offsets of the spares.
