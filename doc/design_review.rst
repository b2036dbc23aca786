Design review
=============

The plan was reviewed before any circuit existed, and again later by reading the plan and the specification
side by side. Each case below held for the plan as it stood and was fixed in the plan or in the circuit. The
figures that show each fix are in the Review figures, and open items stand in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A pfet_01v8 input pair needs 0.84 to 1.01 V of Vsg at 3 uA, so with its gate at 0.15 V the sense pair's
       source lies above a 1.1 V supply.
     - serious
     - Every analog PMOS is pfet_01v8_lvt, pair wells at VDD, loads in weak inversion.
     - ``ac``: rows headroom_feedback_pair and headroom_sense_tail at every corner
   * - Weak-inversion mirror loads carry twice an input device's current, so their thermal noise equals the
       inputs' and their flicker is referred in by the same factor.
     - serious
     - 4 uA per input device, a line of its own for the loads in the noise budget, flicker bought with
       gate area.
     - ``noise``: row noise_1khz at every corner, split by device group in its log
   * - The feedback string loads the output stage, so A0 is 55 to 70 dB and T0 leaves the gain 1 to 5 % low.
     - serious
     - Tap 4 placed from the tt closed-loop gain, including 1/T0 and the pairs' gm ratio.
     - ``ac`` (a0_db, t0, gain_1k) at every corner; rows gain_typical and gain on ``tone``
   * - Cc sized from the tt gm leaves about 20 kHz at ss_hot, where gm falls and the MIM is 11.5 % high.
     - serious
     - Cc sized from gm at ss_hot, about 10 pF.
     - ``ac``: rows bandwidth and phase_margin at every corner
   * - The StrongARM kicks both inputs alike, but OUT carries 20 pF and MID a high-impedance tap, so MID moves
       more and adds 0.17 to 0.7 mV of input offset.
     - serious
     - MID decoupled on MIM (21 pF); the comparator bench drives its inputs from OUT's 20 pF and the real MID
       network.
     - ``comp``: rows comparator_offset_sigma and comparator_offset_mean; ``cal``: row offset_after_trim
   * - A 1.0 ms calibration deck leaves 40 to 85 us after done, and a ``when v(vdd)=1.1`` measure lands on
       the ramp's end at 1.1 V corners.
     - serious
     - t0 computed from the ramp, deck 1.3 ms, no figure when done never rises.
     - ``cal``: row done_time at every corner; ``tests/cal_figures.test.sp``
   * - A 0.25 mV DAC step at 4 uA is 62.5 Ohm, about one res_high_po head, so short step resistors and long
       ones track neither over corners nor in ratio.
     - serious
     - Every resistor of the DAC string built from one drawn unit in series and parallel.
     - ``dac``: rows dac_code0, dac_code127, dac_dnl
   * - In a DDA the closed-loop gain is (gm_s/gm_f)/beta, and gm in weak inversion follows the current, so a
       tail mismatch is a gain error of the same size.
     - serious
     - Identical pairs and tails from one bias, tails of 800 um^2 each, common-centroid in the drawn core.
     - ``ac`` over 10 draws at tt: row gain_mismatch
   * - cal_err must clear on reset and fire only at an end code with the matching last decision.
     - lesser
     - Written into the logic.
     - the logic bench (not built yet, pending)
   * - The cancellation is ratiometric only at the supply present during calibration.
     - lesser
     - The datasheet states the residual versus supply after a calibration at 1.2 V.
     - datasheet (not written yet, pending)
   * - About 16 whole-macro transients dominate CI time.
     - lesser
     - Only measured nodes saved; each bench's time recorded.
     - run times in the review figures
   * - A kit buf_2 at ss and 1.1 V has slow edges.
     - lesser
     - None needed at 32 kHz; the logic bridges' threshold follows VDD.
     - ``cal`` at ss_cold and ss_hot
   * - The hd Liberty's slowest corner is 1.28 V, so the flow's slack says nothing at 1.1 V.
     - lesser
     - None possible in the flow; the transistor-level calibration runs at 1.1 V are the evidence.
     - ``cal`` at ss_cold and ss_hot

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The gain follows the tails' current ratio. With 400 um^2 tails the threshold difference has a sigma of
       0.77 mV, and a tail saturated at the 0.15 V allowed at ss_cold has a gm/I of 15 to 20 /V, so the gain's
       sigma is 1.2 to 1.5 %, not 0.7 %. No gain run drew mismatch.
     - serious
     - Tails of W/L 100/8 (800 um^2) at a gm/I of about 10 /V, which still leave 312 mV across the sense tail
       at ss_cold; a project row for the gain over mismatch draws.
     - ``ac`` over 10 draws at tt: row gain_mismatch (sigma 0.67 %)
   * - The feedback pair's headroom is smallest at ff, 70 C and the lowest supply, not at 1.3 V: the wells sit
       at VDD, so a lower supply lowers the pair's source by about 30 mV while the loads' Vgs stays.
     - serious
     - The 4 Ut + 20 mV rule applied at ff, 70 C, 1.1 V; pair and load sizes chosen for it.
     - ``ac`` at ff, 70 C, 1.1 V: row headroom_feedback_pair_low_supply (153 mV)
