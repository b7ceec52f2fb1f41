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
