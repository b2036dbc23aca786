Design review
=============

The plan was reviewed before any circuit existed, again later by reading the plan and the specification
side by side, and a third time on the first transistor-level circuit with runs of its own. Each case below held for the plan as it stood and was fixed in the plan or in the circuit. The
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
     - ``logic`` bench: both end codes and eight mid-range codes, reset mid-search (row logic_bench)
   * - The cancellation is ratiometric only at the supply present during calibration.
     - lesser
     - The datasheet states the residual versus supply after a calibration at 1.2 V.
     - ``supply`` bench (rows residual_offset_low_supply and residual_offset_high_supply); the datasheet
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
     - ``cal`` at ss_cold, ss_hot and ff_hot_1v1; ``flow`` for the slow and fast hd corners; the datasheet says so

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

Third review
------------

Held on the first circuit at the four corners it was built for, with signoff runs of it and of sized copies.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - At ff, 70 C and 1.1 V with the passives high no locked corner looked: the loop gain was 9.2, the gain
       29.05 against 28.8 and the nominal CMRR 71.0 dB.
     - serious
     - The corner ff_hot_1v1 in every row, and the core resized (next case).
     - every row at ff_hot_1v1; rows gain_mismatch_low_supply (29.39 to 30.10 over 10 draws), loop_gain
       (T0 25.1 there) and cmrr_mismatch_corners (86.7 dB worst draw there)
   * - CMRR follows the mirror's balance Y - X, and the common-source device carried 4.1 uA, not the 6 uA it
       was sized for, because the feedback string takes 2.2 uA of the output-stage load's current. At the
       calibrated code Y sat 7.9 mV above X and the CMRR was 67 dB at ff_hot_1v1.
     - serious
     - Loads 1600/4, the output-stage load at one tail's 8 uA, the common-source device 1160/4 at the
       loads' finger width and L, sized from its measured current for the CMRR at the calibrated code, pairs
       480/6. The string's share of the load current is 0.30, against 0.35.
     - ``ac``: row mirror_balance (-2.96 to +0.09 mV); ``cmrr``: rows cmrr_corners (94.0 dB at worst),
       cmrr_mismatch_corners and cmrr_50hz (87.0 dB worst draw at tt)
   * - The ac and cmrr benches measured at code 64 with no strain, where OUT sat 50 to 57 mV above
       mid-supply; at the calibrated code the CMRR was lower, and the feedback pair's headroom fell to
       133.6 mV with -9 mV of input.
     - serious
     - ``ac``, ``cmrr`` and ``noise`` search the calibrated code first with the calibration bench's bridge,
       and ``ac`` reads the headroom at no input and at +-9 mV.
     - code 60 / 59 / 59 / 60 / 59 in ``ac``, ``cmrr`` and ``tone`` alike; headroom rows at 167 mV and
       306 mV at worst; ``tests/cases/amp_ac_search_*.sp`` and ``amp_cmrr_search_78.sp``
   * - The noise bench's split by device group named schematic instances, so an extracted core ended the
       run in an error and noise_1khz went unmeasured.
     - serious
     - The figures print apart from the split, which runs in the log only where its names exist.
     - ``noise`` at the five corners on the extracted core; ``tests/cases/amp_noise_renamed_dda.sp``
   * - Magic's MIM generator refuses a side over 30 um, so the 10 pF Cc of one 70 x 70 um device could
       never be drawn to match.
     - serious
     - Cc as six 29 x 29 um units, separate instances in the schematic, X and Y vias outside the MIM.
     - ``signoff run signoff/gg_dda.toml``: drc and lvs
   * - Smaller pairs for more headroom gain little CMRR and lose the tt mismatch row and noise margin.
     - lesser
     - The pairs grew instead, to 480/6.
     - ``cmrr`` row cmrr_50hz; ``noise`` row noise_1khz (57.1 nV/rtHz at worst)
   * - CMRR at full-scale strain is 64 to 70 dB, because Y moves with the output swing over the second
       stage's gain.
     - lesser
     - None within this architecture; printed as a stretch row and stated in the datasheet.
     - ``cmrr``: stretch row cmrr_full_scale (60.2 to 68.0 dB), listed in ``signoff/pending``
   * - FB's Thevenin resistance was 11.1 kOhm at ss_hot and REF's 10.9 kOhm at code 127 at ss_cold.
     - lesser
     - A 241 kOhm feedback string with lvt trim switches; DAC units of 0.69 x 0.5 um and 16 um switches.
     - rows fb_thevenin (9.0 kOhm at worst) and ref_thevenin (8.3 kOhm at worst)
   * - The crossings that no locked corner holds had not been run.
     - lesser
     - ``make crossings``, outside CI, through a configuration that includes the project's.
     - the Crossings section of the Review figures

Fourth review
-------------

Held after the specification was built, on the landed macro with the core extracted: each finding below, and
the plan's own item of drawing the other blocks, with its fix. Their runs are those of the clean-clone
``.ci/run`` of 2026-12-24 00:10 UTC (commit 1100273) (``make``, then ``make test``), in which all five blocks are drawn and the macro's
benches simulate their extractions.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - ``make`` on a clean clone stopped at once: ``tone tt: layout of gg_dda: there is no file
       build/layout/gg_dda.gds``. The main job built the logic but not the layout its benches simulate.
     - serious
     - ``make`` draws every layout (``make gds``: the blocks first, the macro last) before it simulates;
       ``make gds`` fails where a script wrote no GDS. ``.ci/run`` runs ``make`` on its clean checkout, then
       ``make test``.
     - the clean-clone ``.ci/run`` of 2026-12-24 00:10 UTC (commit 1100273) with an empty HOME: ``make`` drew six layouts and ran ``tone``
       at tt (gain 29.947), then ``make test`` passed
   * - Cc's MIM units reached over the first mirror-load row: the two Y-side load units lay about 65 % under
       MIM and metal 3/4, the X side only at its edges, and OUT's plate coupled 48.8 fF to X.
     - serious
     - Cc beside the arrays, below the NMOS ring; no matched device under MIM or under metal 3/4. The core's
       script reports the cover of MIM, metal 3 and metal 4 over every unit of every matched device and
       fails where it cannot measure; it also extracts X and Y and their couplings.
     - ``make gds``: cover 0.000 um^2 of capm, metal 3 and metal 4 on S1, S2, F1, F2, TS, TF, TO, LX, LY and
       MO; ``signoff run signoff/gg_dda.toml``: drc, lvs, its planted fault caught; X and Y in the Review
       figures (OUT to X 6.2 fF, from 48.8); every locked row met on the new extraction. X's and Y's totals
       (1257.6 and 1486.7 fF) do not agree within 10 %, by what each node drives: listed in
       ``signoff/pending`` as xy_capacitance_balance, until the fifth review found the bound ill-posed and dropped it
   * - The four other blocks were schematics with estimated wire loads, the nets between blocks had no
       parasitics, and the macro had no layout, no abstract and an estimated area.
     - serious
     - ``layout/gg_bias.tcl``, ``gg_fbstring.tcl``, ``gg_dac.tcl`` and ``gg_comp.tcl`` in the core's style,
       with the matching each needs; each block's own configuration and row on its extraction;
       ``layout/gg_analog.tcl`` places and wires the five, with rings, shielded FB and REF and every port
       at the edge, and Magic writes its LEF.
     - ``signoff run`` of gg_bias (bias_reference_drawn), gg_comp (comparator_offset_mean_drawn, its
       cross-couple fault caught), gg_dac (dnl_drawn, code0_drawn, code127_drawn, its tap-via fault
       caught), gg_fbstring (fb_thevenin_string, its tap-gate fault caught) and gg_analog (drc, lvs, lef,
       offset_after_trim_macro 0.109 mV at tt on the macro's own extraction); every locked row met with
       the five blocks extracted
   * - ``dac`` and ``comp`` loaded REF with 50 fF, where the extracted core presents 4.4 pF.
     - lesser
     - 4.4 pF on REF in ``dac``, ``comp`` and the comparator-noise deck.
     - ``dac``: ref_thevenin, dac_code0, dac_code127; ``comp``: comparator_offset_sigma and _mean
   * - No bench ran a gain tap other than 4, though the datasheet stated 0.75 % steps.
     - lesser
     - ``taps``: every tap's closed-loop gain at the code calibrated on tap 4, at every corner; the datasheet's
       tap table reads those runs.
     - rows gain_tap0, gain_tap7, gain_tap_step_min, gain_tap_step_max (tap 0 28.98 to 29.20 V/V, tap 7 30.46 to 30.72 V/V, steps 0.698 to 0.752 % over the five corners)
   * - The cal bench's figures hard-coded the 100 us supply ramp.
     - lesser
     - The deck passes its ramp time to the figures (``.csparam ramp_time``).
     - ``tests/cal_figures.test.sp``; row done_time
   * - ``dac_dnl`` ran at tt without mismatch (5e-5 LSB), so it could not fail for an analog reason.
     - lesser
     - dac_dnl_mismatch: the DNL over ten fixed-seed draws at tt, against the same 0.5 LSB.
     - row dac_dnl_mismatch (0.027 to 0.038 LSB over the ten draws)
   * - A "five times smaller drift" row would be fragile; the drift was not measured.
     - lesser
     - A calibration at 27 C with the code then held and the macro read at 0 C and 70 C, bounded by the
       specification's +-0.75 mV, and the drift in uV/C in the datasheet.
     - ``drift``: rows drift_residual_cold and drift_residual_hot (-0.106 to +0.072 mV at 0 C and -0.009 to +0.167 mV at 70 C over the five corners)
   * - A comment in ``layout/gg_dda.tcl`` said "sources at both ends", false for odd finger counts.
     - lesser
     - The comment went.
     - ``grep`` of ``layout/gg_dda.tcl`` finds no such comment

Fifth review
------------

The drawn macro was read as a whole, one reading on the layouts and their extractions, one on the netlists,
benches and tests, with a clean-clone ``.ci/run`` and short single-threaded decks where a number was needed.
The runs named below are from the clean-clone ``.ci/run`` of 2026-12-24 07:03 UTC (commit 7c3aeb1) unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - A third of the macro was empty and the DAC's switch tree was most of the rest: 394,303 um^2 for
       249,679 um^2 of blocks, the DAC 709.5 x 194 um with switch levels 2 to 6 in five 21 um columns 700 um
       tall.
     - serious
     - Levels 2 to 6 in one 26 um column, each switch at its node of the tree; the macro placed again
       around the 111 x 709.5 um DAC.
     - ``signoff run`` of gg_dac and gg_analog: 78,754 and 332,260 um^2 (747.5 x 444.5 um) from LVS, DRC,
       LVS and the LEF check clean, offset_after_trim_macro 0.109 mV at tt
   * - The bias block's own row could not fail for a dead start-up: both of its ramps start from zero, and with
       the start-up device's gate on VN the core starts by itself (1.0515 uA read).
     - serious
     - ``bias_ramp`` also starts held at full supply (VBP at VDD, VN and RS at ground) and reports the smallest
       of its three readings; the planted start-up fault moved to gg_bias's configuration.
     - ``signoff run signoff/gg_bias.toml``: bias_reference_drawn 1.023 / 0.809 / 0.970 uA (tt / ss_cold / ff_hot_1v1), 2.3e-15 uA at tt with the fault; startup_gate_on_vn caught by it
   * - The start-up measurement's known answers tested a stub that the method does not fit, a lone PMOS diode
       on an ideal sink.
     - serious
     - New cases: a stub with both branches of the real mirror (the copy equal to the branch within 0.01 %)
       and the real bias with its start-up device removed (the row fails). The three old cases stay as
       listed misses, their cause stated.
     - ``tests/bench_figures.test.tcl``: amp_startup_two_branch and amp_startup_no_starter pass; 3 listed
       misses
   * - A third of sign-off's CPU time repeated work: the comparator's 30 draws twice, a +-40 mV bracket
       halved 12 times for a 1.39 mV sigma, 128 ``.ac`` in every DAC draw, gg_dac repeating ``dac``, the
       model's fault at five corners, every layout drawn for each layout fault, and the configurations one
       after the other.
     - serious
     - The draws once, in gimgauge; gg_comp's own row a nominal offset at its three corners; a +-10 mV
       bracket halved 9 times (11 decisions); the DAC's draws on ``dac_draws`` with no ``.ac``; gg_dac's own
       ``dac_ends``; the model's fault aimed at model_code_typical at tt; a layout fault's build drawing its
       block alone; the seven configurations side by side in ``make test``, each with its log.
     - the clean-clone ``.ci/run``: 22 min 09 s and 117.5 CPU-minutes, from 37 min 07 s and 147.8 (111.8 in the run of 06:31); the wall time is met, the 100 CPU-minutes aimed at are not, and stand in ``signoff/pending`` (ci_cpu_time)
   * - CMRR over mismatch was never drawn at its weakest corners (ff_hot's nominal 92.5 dB).
     - serious
     - cmrr_mismatch_corners draws 10 at ff_hot and ss_cold too.
     - ``cmrr``: worst of 10 draws 85.09 dB at ff_hot and 88.10 dB at ss_cold
   * - The core's own bench put ideal parts where three blocks belong (an ideal 1 uA bias, an ideal REF, two
       generic resistors for the string) and read only the no-input point; the model's amplifier deck drove
       REF through a generic 8 kOhm and loaded the tap with 50 fF.
     - serious
     - ``core.sp`` wires the drawn bias, string, DAC and comparator as gg_analog does, finds the code with the
       trim search and reads the +-9 mV points (``benches/headroom.inc``, shared with ``ac``); the model's
       deck lists its REF source as an exception with its reason and loads the tap with the core's 4.4 pF.
     - ``signoff run signoff/gg_dda.toml``: headroom_feedback_pair_core 264.4 / 310.5 / 166.9 mV (tt / ss_cold / ff_hot_1v1),
       180.5 mV at ff_hot_1v1 with the ideal parts
   * - Chip fill would land on the matched arrays: no script drew fill blockage, and signoff runs no antenna
       rules on these cells, which nothing said.
     - serious
     - Fill blockage listed by each leaf's script over the core's rings with their matched rows and Cc, the
       string's units and the DAC's array, and drawn into the macro's release GDS (``make fill``), because a
       GDS that carries it is misjudged by Magic's sky130A technology in both DRC and extraction; Magic's
       antenna check of the macro against the kit's ratios (``make antenna``). Both stand as 'tool:' rows in
       ``signoff/pending``.
     - ``make fill``: 108,575 um^2 on each of metals 1 to 5; ``make antenna``: no violation, largest 138.5 : 1 against 400 on metal 2; the core's cover report requires every matched
       unit under the blockage
   * - Lesser: the README's layout claims differed from the scripts (MID's divider, the steps' rows, what lies
       beside and below).
     - lesser
     - The README states them as drawn.
     - README, The drawn macro
   * - Lesser: the fourth review's 10 % bound on X's and Y's total capacitance was ill-posed (X is the diode
       node, Y the Miller node; 229 fF at 50 Hz is 72 pS against about 80 nS of pair output conductance).
     - lesser
     - The bound is dropped; the figures stay in the Review figures, with the reason.
     - ``make gds``: the core's X and Y report (X 1257.6, Y 1486.7 fF, partners within 1.9 %)
   * - Lesser: the crossings were run with four blocks schematic, and the datasheet's curves with the core
       alone drawn.
     - lesser
     - Both run again on every block's extraction.
     - ``make crossings`` of 2026-12-24 06:12 (Y - X -5.77 and -5.25 mV at the two cold 1.3 V crossings,
       CMRR 100.1 and 97.2 dB nominal); ``make plots`` of 2026-12-24 06:26
   * - Lesser: MID's metal 4 ran 141 um over the D1 and D1B gate lines (1.6 fF), and the comparator's ground
       returned through the core's guard ring.
     - lesser
     - MID's metal 4 enters its MIM column straight from the divider; the comparator's VSS and VDD run down its
       right side and under it to the left rings.
     - DAC extraction: MID to D1 0.014 fF (0.14 fF in the macro's), to D0 0.77 fF; ``signoff run
       signoff/gg_analog.toml`` LVS
   * - Lesser: the layout scripts repeated their primitives (``grid``, ``rect``, ``pin``, ``ring``, ``via``,
       the GDS writer), and the comparator's and the bias's scripts shared 315 of about 390 lines.
     - lesser
     - ``layout/primitives.tcl`` and one row builder, ``layout/rows.tcl``; each block's placement and routing
       stays in its own script.
     - KLayout's LayoutDiff: the four converted blocks' GDS identical before and after; layout Tcl 2,751 to
       2,355 lines with the fill lists and their check added

Sixth review
------------

Power-down, the supply current at every corner, supply rejection and full-scale CMRR, read against the
harvested sensor that runs the macro in bursts and sizes its harvester for the worst corner. The runs named
below are from the clean-clone ``.ci/run`` of 2026-12-24 18:44 UTC (commit a891b44) unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - r4-4: the macro drew 42 to 44 uA at ff_hot; the specification binds tt only, but a harvester is sized
       for its worst corner.
     - serious
     - The constant-gm bias's two degeneration units 80 um long (0.875 uA a branch, tails of 7 uA at tt), the
       output stage's common-source device 1080/4 for the same mirror balance; the project row
       supply_current_corners holds the specification's 40 uA at all five corners.
     - ``cal``: 22.5 to 37.0 uA over two draws at each of the five corners (28.2 and 28.3 uA at tt); bandwidth,
       phase margin, noise and THD met again at every corner, their margins in the Review figures
   * - r4-3: CMRR was 60 to 68 dB at full-scale strain (+-9 mV after calibration) against 80.
     - serious
     - Three attempts, each recorded and taken out again (Design failures, Full-scale CMRR): cascodes on the sense
       pair's drains with their gates on VSS, cascodes bootstrapped to the inputs, twice the second stage's
       gain. None holds 80 dB at every corner; the runs show the cause is the sense pair's body effect and its
       tail's output conductance at unequal pair currents, not Y's swing. The row stays a stretch row and in
       ``signoff/pending`` with the attempts and the best figure at each corner.
     - ``cmrr``: cmrr_full_scale 61.0 (ss_cold) to 69.0 dB (ff_hot_1v1); best of the attempts 85.9 / 69.0 / 81.3 /
       72.5 / 83.0 dB (tt / ss_cold / ss_hot / ff_hot / ff_hot_1v1, ``signoff sim cmrr --schematic``,
       2026-12-24 14:58 to 15:13 UTC)
   * - The macro had no power-down: between bursts it would draw its full current.
     - serious
     - A static pin EN. Low: the bias's VBP pulled to VDD, its start-up's leakers cut at VDD and its start-up
       node and NMOS gate held at VSS; the DAC's string opened at its VDD end (REF and MID at VSS); the output
       stage without load current (OUT to VSS through the string); the logic held in reset (CMP_CLK low, the
       comparator's latch in reset). Rising: a power-up and a calibration. A planted fault,
       bias_enb_gate_on_vbp, leaves the bias's ENB inverter on VBP.
     - ``standby``: 1.2 nA at tt (row standby_current), 53.6 nA at ff_hot, OUT at 0.60 and 1.01 mV;
       ``enable``: done 0.715 ms after EN at every corner, residual -0.123 to +0.099 mV; the planted fault
       draws microamperes in standby and standby_current fails (faults)
   * - The macro had no supply-rejection figure, although its trimmed output is ratiometric and a harvested
       supply ripples.
     - serious
     - The ``psrr`` bench: the bridge on its own source, the code calibrated in the run, a tone on VDD alone,
       (OUT - VDD/2) over the gain. The rows at 50 Hz and 1 kHz are missed at some corners: the bridge's
       imbalance, cancelled by the ratiometric REF, returns with the tone, the amplifier's output follows the
       supply about 3.4 % short of VDD/2 at ff_hot_1v1, and at 1 kHz the output's lag adds to both. Three attempts are recorded in the rows (out_of_reach) and the rows stand in
       ``signoff/pending``.
     - ``psrr``: 59.97 to 64.5 dB at 50 Hz, 56.97 to 61.0 dB at 1 kHz, 20.4 to 24.9 dB at 100 kHz (stretch)
   * - Lesser: the model's supply current, a real, was assigned in an always_comb, which Icarus warns cannot be
       synthesised; the model's figure tests read the warning as a failed build.
     - lesser
     - A continuous assignment.
     - ``make unit``: the model's and the logic bench's tests pass
   * - Lesser: the shared architecture and design review put full-scale CMRR down to Y's swing over the second
       stage's gain, which the attempts refute.
     - lesser
     - Written down as a find in documents the project cannot change.
     - ``signoff/pending``, shared_r4_3_cause
   * - The whole clean-clone ``.ci/run`` took 154 CPU-minutes with the three new benches, over the 150 allowed,
       and signoff's spec check stopped on the supply-rejection rows, whose out_of_reach named sentences where
       it reads records' paths.
     - serious
     - The DAC's, the comparator's and the ac benches go straight to gmin stepping (the figures the same to the
       last digit); the three attempts are records of their own under doc/attempts.
     - the clean-clone ``.ci/run`` of 2026-12-24 18:44 UTC: 146.1 CPU-minutes in 25 min 50 s (153.7 and 150.6 in the runs of 17:17 and 17:53); every bench's time in
       the Review figures
   * - Lesser: CAL_ERR was called an out-of-range crossing, though code 0 is never tried; a sampler switched
       onto OUT during the search can flip a decision.
     - lesser
     - Stated in the README and datasheet.
     - ``rtl/gg_cal.sv`` read; no bench switches the load.
