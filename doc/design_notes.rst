Design notes
============

Each entry is a design failure met while building the converter, with its cause and the fix.

OTA
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ngspice found no model bin for a 120 um PMOS.
     - The kit's bins end at 100 um of total width.
     - Large devices are split with ``mult``.
   * - Tail at 0.04 V, output common mode 0.66 V, gain 38 dB.
     - The tail was four times oversized.
     - Tail resized.
   * - False operating point with the CMFB gate at -0.67 V.
     - A bench hold circuit and an NMOS switch conducting backwards formed a latch while the currents
       were wrong.
     - Gone once the currents were right. It can come back if the bias fails.
   * - Gain 62 dB.
     - Fold sources at 0.25 V drain-source with L = 0.5 um.
     - Cascodes and fold sources lengthened, sinks to L = 1 um.
   * - Gain over the swing fell to 48 dB at ff_hot.
     - Narrow-diode cascode biases did not follow the corners, so the NMOS cascode entered triode.
     - Each cascode gate comes from a replica diode plus a res_high_po carrying the branch current.
   * - Output common mode 38 mV low in stage 2 and the unit OTA.
     - Bias diode and mirror finger widths differed.
     - Widths aligned.
   * - Unit OTA offset sigma 3.5 mV.
     - Fold-source gm larger than the input gm.
     - Fold sources to L = 0.75 um and wider input pairs, giving 2.4 mV.
   * - Feedback factor read low at 100 Hz.
     - Gate leakage.
     - Read at 1 MHz.
   * - Gain with the outputs at 0.4 V a side fell to 41 dB at ff and ss, 1.71 V, 85 C (64 dB at
       zero swing).
     - With the output at 1.3 V, the fold source and the PMOS cascode share 0.41 V. The I·R cascode
       bias gave the fold sources 0.30 V, which left the cascodes 0.10 V against 0.215 V of vdsat,
       and the I·R drop rose with temperature and ignored vdd.
     - Fold sources four times wider at L = 0.75 um (vdsat 0.10 V at 85 C) and PMOS cascodes 3.3
       times wider at L = 0.45 um (0.11 V). Each cascode gate comes from a narrow diode run at 13 to
       19 times the cascode current density, so the fold sources get 0.12 to 0.22 V and the sinks sit
       0.08 to 0.11 V above vdsat, following the overdrive rather than vdd. The gain over the swing is
       at least 61.7 dB at every supply and temperature crossing of ss_cold and ff_hot.
   * - With the narrow-diode bias and fold sources twice as wide, gain at zero swing fell to 63 dB
       at tt.
     - At 0.15 V drain-source and 0.10 V vdsat, the fold sources had three times the output
       conductance they had at 0.28 V.
     - Fold sources widened again, so that vdsat fell to 0.08 V at tt. Gain is 67.6 dB at tt.
   * - The unloaded stage 10 loop had 57 deg of phase margin.
     - The wider fold sources and cascodes load the fold node, and stage 10 drives only its
       comparator.
     - A 10 fF differential MIM across the unit OTA outputs, with the larger CMFB refresh
       capacitors, holds at least 63.9 deg.
   * - The output common mode was still 11 mV low in the fourth amplify phase at ff_hot, and 157 mV
       off in the first at ss_cold.
     - Equal sense and refresh capacitors remove only half of an error a period. The CMFB start
       value of 0.7 V lies up to 70 mV above the steady-state gate voltage (0.63 V at ff_hot, 0.68 V
       at ss_cold), and the sink gate capacitance, about ten times the CMFB capacitors, turns that
       into up to 0.4 V of output error in the first period.
     - Sense capacitors at the minimum MIM size and refresh capacitors six to sixteen times larger,
       and a start value of 0.65 V. The error in the fourth period is at most 4.0 mV.
   * - With 93 fF refresh capacitors, stage 1's output common mode was still 6.1 mV low in the
       fourth amplify phase at ff_hot, against 3.4 mV for the same stage on the ring bus.
     - The remaining decay of the start error plus the refresh switches' charge injection, both of
       which shrink as the refresh capacitor grows. The two were not separated.
     - Stage 1's refresh capacitors raised to 150 fF, giving 4.0 mV.
   * - The settle bench's output common mode was 12.0 to 14.6 mV off at the sf and fs crossings
       (unit OTA and ota_s2), against 10 mV.
     - The CMFB reference diode took a mirrored copy of the bias current, while the sinks carry the
       fold source's current less half the tail's. ngspice picks the model bin by the total width,
       so the tail of ten 1.2 um fingers in one device drew 5 to 8 % more than ten times its
       one-finger reference, and the fold source at 0.2 V drain-source drew 6 % less than its
       diode's mirror. At fs and 85 C the sinks then needed 7.7 mV less gate voltage than the
       reference gave, and the switched CMFB passes that difference to the output.
     - The tail, sinks and NMOS cascodes of ota_s2 and ota_unit are ``mult`` copies of one-finger
       devices, like their references. The CMFB reference is a replica half circuit at one fifth of
       a unit half (one tenth of ota_s2's): fold source, an input device at vcm on one tail finger,
       both cascodes and the sink diode, so that the sink sees the fold's drain-source voltages. The
       sink gate now lies within 0.7 mV of the reference at every crossing run. A residue of up to
       7 mV remains that follows temperature (positive cold, negative hot) and not the reference;
       its cause was not found. ota_s1 (drawn, at most 3.8 mV) was left as it is.
   * - A mismatch sample stopped with "Pclm is not positive" on the NMOS cascodes (W = 7 um,
       L = 0.5 um).
     - ngspice selects the kit's model bin by the total width, and 7 um with 0.5 um sits at the corner
       of two bins. Many OTA devices sat on bin edges (W = 1, 5 or 7 um, L = 0.15, 0.35, 0.5 or
       1 um).
     - Every OTA device has its total width, finger width and length at least 3 % away from a bin
       edge (lengths 0.16, 0.4, 0.45, 0.6, 0.75, 1.2 and 1.5 um).

Comparator, bootstrap switch and clocks
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Comparator offset of 4 mV without mismatch, changing with the last decision.
     - The NAND SR latch loaded the two StrongARM outputs unequally, by its state.
     - An inverter on each output ahead of a NOR latch.
   * - Comparator offset sigma 4.3 mV.
     - Input pair (8/0.3) and latch devices (L = 0.15 um) too small.
     - Pair 12/0.5, latch L = 0.3 um: 2.5 mV at 0.74 ns.
   * - Early lead of 0.45 ns at tt.
     - Equal delay inverters before and after the early tap.
     - Channel lengths of 0.4 and 0.7 um before and after the tap.
   * - At ss_cold, 10 uV past the trip point, q fell from 1.71 V to 0 V and back although the
       decision repeated the last one.
     - Near metastability both StrongARM outputs fall together past the output inverters'
       thresholds, so set and clear reached the NOR latch at the same time.
     - Each buffer PMOS takes its source from the opposite StrongARM output, so set or clear rises
       only once the outputs have split by a threshold. q now moves by 6 mV at most, and the
       1 mV decision takes 1.25 ns at ss_cold instead of 0.99 ns.
   * - The 10 uV hold cases decided the wrong way in 10 of 30 mismatch samples.
     - The bisection ran with a 20 ps step and the hold cases with 10 ps, which moved the
       simulated trip point by more than 10 uV.
     - Both use the same step.
   * - Early lead of 0.4965 ns at ff, 1.89 V, -40 C and 0.897 ns at ss, 1.71 V, 85 C.
     - The lead spreads by a factor of 1.80 between those two points and sat low in its window.
       Delays made of a poly resistor and MIM capacitor, of low-threshold inverters, or of short
       inverters loaded by MIM capacitors spread by 2.04 to 2.18.
     - Lead inverters at L = 0.73 um centre the lead: 0.527 and 0.947 ns.
   * - While rst was high the OTA outputs floated to 1.52 V.
     - phase_sel used rst only to clear the swap, so a stage kept alternating its phases (or,
       with the clock stopped, could sit in neither) and its OTA output reset was not held.
     - rst sets a hold latch in each phase_sel that forces ps and pse high and pa low. The hold
       clears only while the stage's own (unforced) pse is high, so no phase is cut short.
   * - Bootstrap control device stressed to 2.17 V at turn-on.
     - The floating bottom plate dipped to -0.34 V while the gate charged.
     - The bottom plate is held by a delayed release signal made from phi, and the top-to-gate PMOS
       is slowed.
   * - Bootstrap gate-discharge cascode at up to 2.13 V drain-source.
     - Its source node floated low while the switch was on.
     - A PMOS holds that node at vdd while on, and the cascode is low-threshold.
   * - Spikes of -0.3 V and +2.0 V on the release node.
     - phi coupled through the gate of a long-channel NMOS.
     - A short switch NMOS in series with a long fixed-gate NMOS, and an 18 fF MIM on the node.

Comparator layout
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - The first extracted comparator never set q.
     - Full-length tracks put 13 fF between set and clear, so a rising set pulled clear up.
     - Each track runs only as far as its terminals.
   * - Systematic offset of 1.1 mV in the extracted comparator.
     - Stacked tracks gave outn 2.6 fF more than outp. Its straps were longer and crossed the outp
       track, and every guard-ring strap sat on the left of its device.
     - Differential pairs use two tracks crossed over at the centre, ring straps sit on the outer
       side, and the input pair is common centroid as ABBA BAAB, which the mirror image swaps.
       The offset is 0.07 to 0.10 mV over the three corners.
   * - The extracted comparator took 2.35 ns (tt) and 3.36 ns (ss_cold) from strobe to q for
       1 mV, against 0.97 and 1.25 ns for the schematic, and at ss_cold it did not resolve 10 uV
       within the bench's 6 ns strobe.
     - About 24 fF of wiring on each output and 17 fF on each pair drain. All devices stood in
       one 89 um row, each in its own guard ring, so the outputs and drains ran across most of
       it.
     - Two rows, with the input pair and tail below the rest, and the most loaded nets on the
       nearest tracks: 17 fF on each output, 1.95 ns (tt), 2.61 ns (ss_cold) and 1.55 ns
       (ff_hot).
   * - After the move to two rows the systematic offset rose to 5.8 mV.
     - The risers joining a net's tracks sat where its terminals happened to fall, so the two
       sides of each pair got risers of different lengths in different places.
     - The risers of the two nets of a pair sit at mirror-image places: 0.003 mV.
   * - In the extracted comparator a 10 uV input past the trip point found after a low decision
       was decided low after a high one.
     - The trip point moves by 6 to 13 uV with the last decision in the extracted netlist.
     - The hold case is measured 10 uV past the trip point found after the same decision.

Capacitor array
---------------

Stage 1's sampling and feedback capacitors, 9 and 10 MIM units of 4.98 by 4.98 um a side, form
the leaf cell cap_array_s1. The units fill a core of 9 by 5 places inside a ring of dummies, with
seven more dummies in the middle of the core. Each p unit has its n twin at the point reflection
through the centre, and Cs and Cf of each side have their centroid at the centre, so a linear
gradient cancels in Cs/Cf and between the sides.

Top plates reach metal4 tracks in the row gaps, one net to a gap and three gaps to a net, which
meet on a spine at each end of the array. A unit in an even row reaches xp above it and xn below
it, and a unit in an odd row the other way round, so every unit has one track of each net beside
it. Bottom plates drop to metal1 tracks under their row, which leave to the left for the p side
and to the right for the n side. A metal3 band under each summing node track, metal2 patches over
the bottom plate tracks in each column gap and a metal4 fence between neighbouring units keep the
summing node wiring away from the bottom plates. Dummies, bands, patches and fences are tied to
vss.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - xp, xn
     - summing nodes (top plates)
   * - bsp, bsn
     - bottom plates of Cs
   * - bfp, bfn
     - bottom plates of Cf
   * - vss
     - dummies and shields

Extracted with its wiring, the array gives the following figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Cs, p and n (fF)
     - 498.49, 498.48
     - 572.71, 572.70
     - 430.91, 430.90
   * - Cf, p and n (fF)
     - 553.78, 553.77
     - 636.24, 636.24
     - 478.69, 478.69
   * - largest deviation of Cs/Cf from 0.9 (%)
     - 0.018
     - 0.016
     - 0.021
   * - Cs/Cf, p against n (%)
     - 0.0005
     - 0.0004
     - 0.0006
   * - summing node to all but its own bottom plates (fF)
     - 79.7
     - 79.7
     - 79.7

With this netlist in place of the schematic's array, stage 1's settling error at ss_cold rose
from 0.0009 % to 0.0031 % into the next stage and from 0.0004 % to 0.0026 % into the ring bus.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Netlisting stage 1's MDAC reported the array's symbol missing.
     - xschem looks for symbols on its library path, not beside the schematic.
     - The MDAC names the symbol by its path from the project root, where the netlists are
       written.
   * - 95 fF from each summing node to vss and substrate, with a solid metal3 vss plane around
       the units and metal2 bottom plate tracks.
     - The summing node tracks ran over the plane, and the fringe of their edges made most of it.
     - The plane was cut back to strips in the column gaps: 59 fF.
   * - Cs/Cf 0.092 % above 0.9 once the plane had gone from the row gaps.
     - The summing node tracks reached the bottom plate tracks through the gaps between units,
       more the Cs tracks, which lay nearer the row gaps. The top plates also saw the bottom plates
       of the next row.
     - Bottom plate tracks in metal1 under vss metal2 patches in each column gap gave 0.059 %.
       A metal3 band back under each summing node track, with the tracks narrowed to 0.3 um, gave
       0.018 % at 80 fF.

Stage and converter
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Stage 1 forced-bit runs gave G = 1.40 and a 30 mV offset.
     - The CMFB gate of each OTA floats at DC, so the operating point put it at 0 V. Stage 1's
       CMFB needed more periods to recover than the runs allowed, and its output reset could not
       hold the output at vcm against the unbalanced fold current.
     - Benches start each CMFB gate near its steady state with ``.ic`` and run four periods before
       the first forced-bit case. Power-up of the CMFB loop on the chip takes a few periods.
   * - The pipeline run took three times longer than planned.
     - A 0.1 ns time step bounded the largest step at 0.1 ns.
     - A 1 ns bound. The forced-bit residues agreed within 50 uV with the 0.1 ns bound.
   * - ngspice stopped with a segmentation fault on ``.ic``.
     - Seen only with a stand-in bias of ideal current sources, never with the bias cell.
     - The stand-in is no longer used.
   * - A unit stage's residue was 1.3 % short of G x - s D for a real input, by 14.6 mV at
       x = 0.59 V, while its forced-bit runs were exact. Weights from forced-bit runs then missed
       the signal gain of every stage.
     - The comparator was strobed by the falling edge of pse, the same edge that opens the top-plate
       switch. Its kickback reached the bottom plates while the top plates were still being
       isolated, and the error followed the input.
     - The comparator is strobed when ps falls, after the top plates are isolated. The residue then
       lies within 0.35 mV of G x - s D from -0.59 to +0.59 V.
   * - At ss_cold every stage clipped: residues of 0.43 V for 0.58 V, output common mode 1.59 V
       during sampling.
     - The OTA output reset was a lone low-threshold NMOS at vcm. With 0.81 V of gate drive and its
       body effect it barely conducts at ss_cold, so the outputs were not reset, the CMFB refresh
       stored the wrong common mode and the OTA saturated.
     - The reset is a low-threshold transmission gate in every OTA size. The unit stage's residue
       then lies within 0.3 mV of G x - s D at ss_cold.
   * - The pipeline's SNDR at ff_hot was 54.3 dB, 4.7 dB below an ideal quantiser with the same
       weights, although the forced-bit residues agreed with a 0.1 ns step.
     - With a 1 ns largest step, the instant at which a top plate opened on a moving input fell
       anywhere in a step. DC forced-bit runs cannot show that.
     - A dummy PWL source puts a corner every 0.1 ns from 0.5 to 5 ns after each clock edge.
       57.9 dB at ff_hot, with every bit unchanged at 0.05 ns and no cost in run time.
   * - Stage 1's output common mode was 152 mV off at the first sample of the pipeline record at
       ff_hot, and 4 mV off only from the ninth.
     - The CMFB removed half of an error a period, from a start value up to 70 mV off its steady
       state (see the OTA notes).
     - Faster CMFB and a start value of 0.65 V. The pipeline bench prints the worst output common
       mode at every read of the record.
   * - With the three stage kinds' forced-bit runs in one deck, ngspice stopped with "Pclm is not
       positive" on the unit OTA's NMOS cascode at ff_hot, although the three separate decks had
       run.
     - That device (W = 7 um, L = 0.5 um, nf = 5) sat at the corner of two model bins, and which
       bin ngspice took changed with the deck.
     - OTA sizes moved off the bin edges.
   * - CI peaked at 23.1 GB.
     - Every bench ran at once, and the pipeline and removal benches each ran their forced-bit
       decks beside their whole-core runs.
     - The forced-bit decks run after the core runs, and ``signoff run`` takes five jobs.
   * - CI took 47 min 41 s, against 45.
     - ``signoff run`` starts the runs in the order of the rows that need them, so the frontend
       bench's three 13-minute runs started only when the pipeline runs ended, and the comparator
       bench ran its whole deck (offset, hysteresis, delay and hold) for each of 90 mismatch
       samples.
     - The removal and frontend rows come first among the project's rows, and the ss_cold and
       ff_hot offset rows read a deck that finds the offset alone. The next run took 53 min 56 s:
       its runs add up to about 233 job-minutes, so five jobs cannot finish in under 47 minutes in
       any order, and the pipeline runs had grown to 35 to 37 minutes with the comparator hold.
   * - CI took 53 min 56 s, against 45.
     - The settle deck held fifteen stages in 4.2 GB, so three settle runs beside the three
       pipeline runs did not fit 18 GB and five jobs were the most. The removal bench ran a
       ten-stage reference core that repeats the first 20 periods of the tt record, step for step.
     - The settle bench runs its six cases one deck at a time, each with the clock generator loaded
       by the core's wire load (at most 1.1 GB, 3 to 4 minutes a corner). The tt pipeline run
       takes stage 3 out in a second core beside its record and reads the ten-stage codes from the
       record. ``signoff run`` takes six jobs, and the short configurations run beside it. CI then
       took 34 min 40 s with a peak of 16.0 GB (commit 311330a). The worst settling error moved
       from 0.076 % to 0.083 % (unit stage, ring bus, ss_cold) with the lighter clock load.

Front end
---------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Stage 1's comparator decided 0.95 to 1.63 ns after its MDAC's sampling instant with the
       drawn cells extracted, against 0.3 ns (R7). Strobing it on the early edge instead aligned it
       (0.13 to 0.51 ns) but its kickback reached the sampled charge: HD3 fell from -81.9 to
       -75.3 dBc.
     - The comparator read the live input at its strobe, which comes when ps falls so that its
       kickback stays out of the top plates.
     - A new leaf cell, comparator_hold, holds a copy of the input for the comparator on 100 fF a
       side through a transmission gate, and the comparator still strobes when ps falls. Stage 2
       holds its comparator input the same way, for its bypass.
   * - With the hold gate driven by pse itself, the settle bench's static error reached 1.21 mV in
       stage 1 and 1.13 mV in stage 2 at ff_hot, 1.89 V, -40 C, against 1 mV.
     - The gate opened ahead of the top-plate switch, which pse reaches through two buffer
       inverters, and its channel charge moved the input while the top plates still sampled. With
       the comparator moved back to the live input and the gate left in place, the error stayed
       (1.09 and 1.34 mV).
     - Four minimum inverters delay the hold gate past the top plates. In a deck of stages 1 and 2
       alone at that point the static error fell to 0.08 and 0.09 mV; the frontend bench gave
       strobe alignment of 0.099 ns (tt) and 0.014 ns (ss_cold), and stage 1's HD3 -82.0 and
       -81.8 dBc (``signoff sim``).
   * - While stage 1 was out, stage 2 sampled the converter input through 2.03 kohm at 0.9 V at
       ss_cold (HD3 -43.7 dBc at 4.84 MHz) and 0.6 to 1.6 ns after stage 1.
     - The input passed inmux's plain transmission gate and then stage 2's own residue gate in
       series.
     - Stage 2 takes the input through a bootstrapped bypass, a half-size copy of stage 1's switch
       (214 ohm against 104 ohm at ss_cold), straight onto its bottom plates. The residue gate is
       off in bypass, and inmux now feeds only the comparator, so the comparator and the MDAC
       still see the same input.
   * - With the bypass in place stage 2 still sampled 0.047 ns (tt) and 0.096 ns (ss_cold) ahead
       of stage 1.
     - The first inverter of each top-plate buffer had the same size in both stages, so stage 2's
       drove half the load and switched earlier.
     - Stage 1's first buffer inverters are doubled, which makes stage 2's whole top-plate drive a
       half-size copy: 0.007, 0.035 and 0.018 ns at tt, ss_cold and ff_hot.
   * - The first bypass switch, scaled down in every device, reached 1.927 V at ss_cold across
       its gate-discharge cascode.
     - Its discharge device was already at minimum width, so it pulled the cascode source down
       faster than the half-width cascode let the boosted gate follow.
     - The cascode and the bottom discharge device keep stage 1's widths: 1.870 V at ss_cold.
   * - Bootstrap switch stressed to 1.954 V at ss, 1.89 V, -40 C (1.944 V at ff).
     - At turn-on, phi coupled through the gate overlaps of the control devices and lifted the
       control node 67 mV above vdd, across the control start device, while the capacitor bottom
       dipped 28 mV below ground.
     - A 3 by 3 um MIM capacitor on the control node and a charge device of twice the width hold both:
       1.924 V at ss and 1.918 V at ff, 1.89 V and -40 C, with the bypass switch included.

CMFB, wire loads and clocks
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Started from 0 V on its CMFB gate, stage 1's output common mode was still 103 mV off
       0.6 us after rst fell (tt).
     - The CMFB gate floats at DC. Each amplify phase the refresh capacitors share their charge with
       the sinks' gate (about 2.6 pF), so the loop removes only about 6 % of a gate error a period.
     - A clock-loss detector (a small current charging a node that every amplify phase clears)
       connects the CMFB gate to the replica level while the amplify phase is absent, through rst
       or a stopped clock, in every OTA. Stages 2 and unit then reach 10 mV 0.1 us after rst at
       every corner.
   * - With the preset, stage 1 still needed 0.298 us at ff_hot to come within 10 mV, and the
       settle bench read 10.17 mV of output common-mode error in stage 1 there.
     - Stage 1 settles about 8 mV from the replica level, and the loop that closes that gap
       removed only about 6 % of a gate error a period, its refresh charge shared with 2.6 pF of
       sink gate.
     - Sinks and their replica at L = 0.9 um with the same W/L (22.5/0.9 and 18/0.9 um), in the
       schematic and the drawn cell: the gate falls to about 1.46 pF. Stage 1 then reached 10 mV
       in 0.198 us at ff_hot and 0.100 us at ss_cold, and the settle bench read 9.06 mV at ff_hot
       (``signoff sim``, extracted ota_s1). The remaining static error of about 8 mV at ff_hot may
       come from the replica's drain at its gate while the sinks sit under cascodes.
   * - At ss_cold the OTAs' bias came up about 1 us after the supply.
     - Stage 1's mirror gates hold about 10 pF, charged from 10 uA.
     - rst is held for 2 us after the supply ramp in the start-up bench, and the datasheet will
       state that minimum.
   * - The clocked output common-mode error under mismatch had a sigma of 3.49, 5.74 and 5.42 mV
       (stage 1, stage 2, unit), against 3 mV.
     - ota_s2's and ota_unit's replica held a 1.2 by 0.6 um tail finger (about 4 mV of sigma), and
       ota_s1's tail and CMFB reference diodes and the CMFB mirror added about 0.87 mV each.
     - Replicas of three copies and a tail family of 2.4 by 1.2 um fingers in ota_s2 and ota_unit;
       MNBN 19.2/0.6 um in 16 fingers and MNBR 24/1.2 um in 4 fingers in ota_s1. Sigma 2.21, 1.97
       and 2.22 mV (``cmfb_mismatch``, 30 samples, tt).
   * - With wire estimates scaled from ota_s1's extraction on every net of ota_unit (144 fF on each
       fold node, 68 fF on each output), the unit stage settled to 0.1015 % with the ring bus as
       load at ss_cold, and its static error reached 1.0027 mV.
     - About 60 fF more on each fold node and output slowed ota_unit, already the slowest kind at
       ss_cold, and the ring bus is the heaviest load.
     - Fold sources, tail, sinks and both cascode pairs of ota_unit 20 % wider at the same current
       densities (60 uA tail), the wire estimates scaled with width: 0.038 % and 0.29 mV at ss_cold
       (``signoff sim``). The unit OTA draws 168 uA at tt instead of 149 uA, and stage 10's phase
       margin moved from 62.6 to 61.2 degrees.
   * - With wire estimates on the clock generator's delay chain (1.28 fF per um of device width,
       the drawn comparator's average), the early lead reached 1.59 ns at ss, 1.71 V, 85 C and the
       non-overlap 3.64 ns.
     - The lead is the delay of two stages, whose spread over the corners was 1.85 to 1.89 with
       narrow devices.
     - Delay stages 1 to 3 at minimum length, lead stages 5/2.5 um at L = 0.63 um, driven by the
       minimum stage 3. Of eight sizings the kept one gave 0.559 to 0.884 ns (spread 1.58). A 15 %
       margin at both ends needs a spread of 1.48 or less, so the margin was 12 %.
   * - With wire estimates the inverter-chain lead spanned 0.559 to 0.884 ns, 12 % inside its
       window against the 15 % of review R40 (attempt 1). A poly-resistor RC delay (attempt 2)
       reached 0.363 ns at ss with resistors low; a low-threshold early branch (attempt 3a)
       0.911 ns at ss, 1.71 V, -40 C.
     - An inverter's delay spreads 1.58 to 1.85 between ff, 1.89 V, -40 C and ss, 1.71 V, 85 C; the
       resistor alone spreads 1.42 over its own corners, independent of the transistors; the
       low-threshold branch moves with temperature rather than with supply and process.
     - The lead is the difference of two branches from one 1/2 um tap: a late branch of 1/2 um
       stages into 3.9/2 um NMOS and 7.8/2 um PMOS gate capacitors, and an early branch of two
       stacked 0.42/0.84 um stages at L = 0.18 um. It spans 0.612 to 0.823 ns (spread 1.35, 22 %
       and 18 % margin) with non-overlap 1.43 to 2.27 ns. The stacked devices raise the 30-sample
       sigma of the lead to 0.039 ns at ss, 1.71 V, 85 C (0.006 to 0.008 ns before); every sample
       meets its row. The sampling edges moved 0.11 to 0.13 ns later at tt.
   * - An LVS mismatch in ota_s1 after the preset circuit was drawn.
     - A riser off the 5 nm grid lost its via2 cut and opened a net.
     - ``riser`` in ``layout/stage1.tcl`` snaps its x to the grid.
   * - Mirroring ota_s1's routing channels (review R47) moved stage 1's output common-mode error
       at tt from -4.07 mV to +5.72 mV; other first layouts read -7.18 and -5.16 mV.
     - Clock wiring ran beside the CMFB nets: the preset block's phsb track faced vbref 3 um away
       for about 300 um (7.1 fF), and the phs and pha channels ran beside the refr and cmfb
       channels (0.84 and 0.92 fF). The switched-capacitor CMFB turns femtofarads of clock
       coupling into millivolts of output common mode.
     - The clock channels run outermost, past the supplies (2.68 mV), phsb leaves under vdd
       (vbref to phsb 0.20 fF) and pha's track moved away from ib (ib to pha 3.6 fF): 1.84 mV at
       tt, 5.36 mV at ff_hot (8.06 before) and 2.31 mV at ss_cold.
   * - outp and outn of ota_s1 saw 10.1 and 18.0 fF to vcm and 4.55 and 1.27 fF to phsb.
     - Single risers near the centre of the switch block and the phs inverter's drain strap sat
       over one output's strap.
     - Risers of nets outside the pairs are drawn in mirror-image pairs and the inverter sits in the
       preset block. The outputs' couplings to every net agree within 0.14 fF, their totals within
       0.04 fF (1.08 fF before). Dummies guard both ends of every row that ends in a bias
       reference.

Model and benches
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first model bench run timed out at 12 minutes.
     - The comparator offsets were found by bisection with ``reset``, which read the models 16
       times (350 s), and the stage decks had 0.1 ns breakpoints at every edge.
     - One transient of separate comparator instances on a slow ramp up and down, and breakpoints
       only around the ramp edges of the sampling-instant case. Halving that step moved stage 1's
       sampling instant by 7 ps.
   * - The model's calibration never met its stop test with noise on.
     - Sixteen averages leave about 1/16 LSB of noise in each pass's weights, the size of the stop
       test.
     - Passes to convergence are counted on a noise-free copy with the same mismatch, and the
       noisy run prints its weight error against the true weights.
   * - The model's codes differed from the transistors' by up to 1.30 LSB at tt, following the
       input's slope (-1.10 LSB at full slope).
     - The stage deck's clock generator drove two stages and no wire, so its phases fell about
       0.12 ns earlier than in the core, and the measured sampling instant with them.
     - The stage deck's phases carry 140 fF each, the load of the core's clock wire and its ten
       other phase selectors.
   * - The first stage 1 offset run read -65 mV.
     - Its reads and forced-bit edges were copied from the settle fixture, whose held phase shifts
       the clock by 50 ns, so every residue was read in the sampling phase.
     - The reads moved to the end of each amplify phase.
   * - In the clean-clone run of commit 432c0dc the model's SNDR on the pipeline's own input read
       61.58 dB at ss_cold against 57.02 dB for the transistors (2 dB allowed), while the largest
       code difference was 0.77 LSB at every corner.
     - Stage 1's residues in the core, referred to the input, differed from the model's by 174 to
       197 uV rms at all three corners, and stages 2 to 10 added nothing to it. A least-squares fit
       of that difference to the input's slope gave 17 to 20 ps: the core sampled later than the
       stage deck said. The stage deck had measured stage 1's instant on ramps during which stage 2
       bypassed it and sampled the same input on the same edge, which moved stage 1's instant 36 ps
       early; and its phases carried 140 fF, 11 ps too slow for p1e. A core deck with the same ramps
       read 1.2788 ns at tt, the old stage deck 1.2594 ns.
     - Stage 1's instant is measured with stage 2 on its own phase, and stage 2's bypass instant on
       two more ramps with stage 1 in a zero case, as when it is out. Each phase carries 120 fF:
       stage 1 then samples at 1.2765 ns at tt, against 1.2774 ns with the core's ten other phase
       selectors and clock wires in the deck (which took 2.5 times as long) and 1.2788 ns in the
       core. The pipeline
       bench prints the remaining difference as ``model_input_error_uv`` (row at 20 uV, the plan's
       budget). A pipeline run at ss_cold on the changed bench (``signoff sim
       signoff/arapipecal.toml pipeline --corner ss_cold``) read an SNDR difference of 0 dB and
       no code difference; the residue difference fell to 64 uV, which a fit splits into the model
       sampling 4.4 ps early, a gain term of 6e-5 and a cubic term, leaving 12 uV. In the
       clean-clone CI run of commit e7c0a70 the SNDR differences read 1.59, 0.10 and 0.31 dB and
       the residue differences 24.7, 56.1 and 17.1 uV at tt, ss_cold and ff_hot; the last row stays
       in ``signoff/pending``.
   * - ``model_input_error`` stayed at 24.7, 56.1 and 17.1 uV at tt, ss_cold and ff_hot in the
       clean-clone run of commit e7c0a70, and the model's codes differed from the transistors' by
       up to 0.77 LSB. A fit of the residue difference at ss_cold to the input, its slope and a
       constant gave a gain term of 3.0e-4 and only 1.7 ps of timing.
     - The stage deck read residues 2 ns before the clock edge and the core 1 ns before it; and the
       model took the DC transfer for the moving input, which leaves out the sampling network's
       tracking gain at the record's frequency.
     - The stage deck reads residues 1 ns before the edge, as the core does. Four more periods in
       stage 1's deck hold the record's sine with a crest and a trough at the sampling instant, and
       DC levels of the same amplitude; their ratio is the tracking gain, 75, 96 and 21 ppm low at
       tt, ss_cold and ff_hot (first-order time constants 0.48, 0.54 and 0.25 ns, the same with the
       sine starting 20 or 45 ns before the edge). The model scales its input by it. Recomputed on
       the cores of that CI run with stage 1's new deck run at each corner on the circuits of
       commit c15cd3d, every bit of the model's record equals the transistors' at all three
       corners, and the residue difference reads 28.2, 36.7 and 15.8 uV: a gain term of -1.35e-4 at
       tt and +1.84e-4 at ss_cold remains, whose cause is not found. The clean-clone CI run of
       commit bc933be printed the same figures.
   * - With the tracking gain in, ``model_input_error`` still read 28.2 uV at tt against 20 uV.
     - The figure lies below the simulator's reproducibility at its default tolerance. Stage 1's
       deck of commit bc933be at tt, run by hand with the kit's start-up file and
       ``.option reltol=1e-4`` (default 1e-3), moved its gain by -8.7e-5, its
       sampling instant by 3.8 ps and its tracking gain from -75 to -32 ppm, and took 21,401 time
       points against 10,129. The model built from it differs from the one built from the default
       deck by 43.3 uV rms on the record's input, referred to the input, and from the CI run's tt
       core by 31.2 uV.
     - None within CI's time: the row would need the core records and the stage decks at the
       tighter tolerance, which doubles their time points. The row stays in ``signoff/pending``
       with its best figures; the SNDR and code agreement rows judge the model.
   * - Stage decks started by hand read a sampling instant 8 ps later at ss_cold than the same deck
       in CI, and the p1e edge 5 ps later.
     - ngspice took no start-up file outside ``signoff``, which sets ``ngbehavior=hsa`` for the
       kit; and the p1e edge was timed at the mean of the trace's extremes, which an undershoot
       moves.
     - Every deck run by hand takes the start-up file that ``signoff`` writes
       (``SPICE_USERINIT_DIR``); the edges are timed at half the trace's high level.
   * - The job plan of commit e7c0a70 added up to 18.8 GB against 18 GB.
     - Each pipeline run and each model point at an unlocked corner ran a stage deck of its own, up
       to five at once.
     - At most two stage decks of the tree run at once: a deck's process holds one of two lock
       files in ``build/shared-runs`` until it ends, so a bench that waits holds none. Measured
       with the kit's start-up file, a core takes 3.2 GB, stage 1's deck 0.90 GB and the frontend
       deck 1.13 GB, and the plan adds up to 17.7 GB with five jobs. The clean-clone CI run of
       commit bc933be peaked at 15.4 GB in use and took 78 min 46 s.
   * - Cutting the frontend bench's warm-up from six periods to two (review R53) left tt unchanged,
       but at ss_cold the samples two to four periods after rst lay up to 424 uV off the settled
       sine, about ten times the 46 uV third harmonic that the rows measure.
     - At -40 C the stages still settle for about five periods after reset, and stage 2 on its
       bypass is wrong for the first two.
     - The warm-up stays at six periods; only the tails after the last read were cut. A tt-only
       check would have passed the shorter deck.
   * - A 2 ns or 5 ns largest step in the settle bench moved its static error from 0.012 mV to 0.168
       and 0.270 mV, beyond a tenth of the row's margin.
     - Each of the five residues moved by tens of microvolts, and the static-error figure adds
       them.
     - The step stays at 0.5 ns. The CMFB start-up bench takes a 5 ns largest step, which left its
       start-up times unchanged at every corner and moved no read by more than 0.4 mV.
   * - In the clean-clone CI run of commit 316bdac the model point at ss_cold ran past its bench's
       20-minute time-out, so ``sndr_calibrated`` and ``sfdr_calibrated`` had no value there.
     - It waited 9.6 minutes for a deck slot while the tt and ff_hot points' stage decks ran, and
       its own decks take about 10 minutes (7.5 for stage 1's at ss_cold); the slots of review R52
       make the wait part of a point's time.
     - The model bench's time-out is 30 minutes. A point's run time is still judged by
       ``model_bench_time`` against 8 minutes.
