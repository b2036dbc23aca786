# Design failures

Each failure met while building the macro, with its cause and the fix that stands. Figures are from
`signoff sim` runs on the schematics unless a line says extracted. The corner work and the drawn core
come after the first circuit and have their own sections at the end.

## Amplifier and bias

- **Gain low at tap 4 (27.7, T0 10.7).** The mirror loads at W/L 400 and L = 1 um had a gds of 3.1 uS, and the
  pairs at L = 2 um added their own, so the loop gain fell far below the value the tap was placed for. We moved
  the pairs to L = 4 um and the loads to L = 2 um at the same W/L, then placed tap 4 from the tt closed-loop gain
  (T0 14.6, gain 29.995 at tt).
- **CMRR 74 dB at tt without mismatch.** The output stage, sized for 6 uA at the loads' density, pulled the
  mirror's output node Y 17 mV below X, so the two halves of the input stage ran at different Vds. The common-source
  device went from W = 600 to 340 um, which leaves Y within 2 mV of X at tt (129 dB nominal).
- **CMRR 79.5 dB worst of 10 draws.** The sense pair's offset makes the two pair currents, and with them their
  output conductances, unequal; the common-mode error came to about 0.07 x Vos per volt. Both pairs went from
  W/L 160/4 to 320/4 (worst draw 86.2 dB). Outside tt the nominal CMRR is still 84 to 88 dB, because the sense
  pair's Vsd follows the input common mode: see the pending list.
- **Start-up leaker drew 124 nA at ff_hot.** Its gates were on VSS. With the gates on VN the leakers ease off once
  the core runs (38 nA at ff_hot, 10 nA at tt).
- **No pfet_01v8_lvt model at L = 40 um.** The kit's bins stop at L = 20 um, so the leaker is four L = 20 um
  devices in series.
- **The start-up bench could not see a missing start-up device.** A ramp from zero with `uic` starts every node at
  ground, and the core then starts on its own. The bench now also starts at full supply with VBP held at VDD, the
  state the core alone keeps; without the start-up device that case reads 0.0001 uA.
- **Trim-switch resistance was underestimated.** The W = 4 um switches measured about 340 Ohm each, not 150 Ohm,
  and FB's Thevenin came to 9.93 kOhm; W = 8 um switches give 9.42 kOhm at tt.

## Offset DAC and comparator

- **Comparator offset of -1.7 mV with no mismatch.** When the tail turned on, the input pair drew the same charge
  from both inputs, and MID (6.3 pF then) dropped 3.4 mV while OUT (20 pF) dropped 1.0 mV. A shorter pair and a
  weaker tail only reached -1.36 mV. MID now carries 21 pF of MIM, close to OUT's load (-0.07 mV at tt).
- **Comparator threshold moved with its last decision.** The known-offset tests read -2.15 and +2.52 mV instead
  of -2.00 and +3.00 mV. The NAND latch loaded the latch outputs directly, and its state changed that load. Two
  inverters per side now buffer the latch outputs (-2.01 and +2.99 mV).
- **Reset PMOS leakage.** With pfet_01v8_lvt reset devices at L = 0.35 um the comparator drew 0.59 uA at ff_hot
  after deciding. At L = 1 um it draws 33 nA.
- **Offset search misread with a coarse time step.** A 20 ns step returned -1.94 mV where the answer was
  +0.09 mV. The search runs with a 2 ns step over 600 ns a decision, and a 1 ns check agreed.
- **`mult` on res_high_po does not divide its resistance.** With `mult=16` the unit still read 997 Ohm and only
  its mismatch scaled, so parallel units are separate instances.
- **REF's Thevenin over the noise budget.** With 1 um units (1.0 kOhm, a 299 kOhm string at 4.0 uA) and W = 8 um
  tree switches, REF's Thevenin at code 127 was 9.7 kOhm at tt and 11.4 kOhm at ss_hot, against 10 kOhm. The
  switches were a smaller share than the tap (1.7 kOhm of the 11.4 at ss_hot), so doubling them alone left
  10.6 kOhm. Every unit went to the kit's shortest, 0.5 um (0.76 kOhm, a 228 kOhm string at 5.3 uA), and the
  switches to W = 16 um: 7.1 kOhm at tt and at most 8.3 kOhm at the five corners (an ac run of the DAC alone at
  every code, 1 kHz into REF on a 50 fF gate). The unit counts, so code 0, code 127 and MID, are unchanged.
- **DAC figures printed from missing data.** A missing REF vector still printed `mid_err_pct = 0`. Every check
  must now pass before any figure prints, and unread codes start at -1.
- **`meas` results read as figures.** Helper values printed by `meas` reached the sign-off table; the comparator
  and DAC benches read vectors by index instead. The calibration figures still print their `meas` values
  (t_ready, out_mean, supply_mean and others), which no row reads.

## Calibration harness

- **Clock edges counted twice.** With adc_bridge thresholds at 0.3 and 0.7 of VDD, the bridge passes X between
  them, and Verilog counts both 0 to X and X to 1 as rising edges: the search ran in 18 edges and ended at the
  wrong code. The bridge now has one threshold at mid-supply.
- **Code read as 0.** In an ngspice `let`, `>` is output redirection and wrote a stray file; the comparison uses
  `gt`.

## Benches

- A vector kept across two `ac` analyses must live in the constants plot; otherwise the second analysis's plot
  hides it (cmrr).
- `alterparam x = {vdd}` fails under signoff with an undefined parameter; the start-up bench scales by a 0/1
  parameter instead.

## Corners and the common-mode balance

The figures in this section come from a scratch deck that ran the same search of the calibrated code as the
`ac` and `cmrr` benches, at the five locked corners on the schematics.

- **CMRR 67 dB at ff, 70 C, 1.1 V at the calibrated code.** The common-source device carried 4.1 uA, not the
  6 uA it was sized for, because the feedback string takes 2.2 uA of the output-stage load's 6.2 uA. Y sat
  7.9 mV above X. We moved the loads to 1600/4, gave the output-stage load one tail's 8 uA and sized the
  common-source device from its measured current at the loads' density. Y - X fell to 0.9 mV and the CMRR rose
  to 96 dB there, and T0 rose from 9.2 to 22.
- **Y - X of -4 mV after the feedback string was shortened.** FB's Thevenin resistance was 11.1 kOhm with
  the passives high, so the string went from 298 to 241 kOhm with lvt trim switches (9.0 kOhm). The string then
  took 2.5 uA and the common-source device, still 1200/4, ran below the loads' density (CMRR 78.8 dB at
  ff_hot). At 1100/4 Y - X stays between -0.9 and +2.2 mV at the five corners.
- **Y - X moves with supply and temperature.** The string's current follows VDD/R while the bias follows
  Ut/R, so the common-source device's share of the load current runs from 0.69 (ss_cold) to 0.75 (ff, 70 C,
  1.1 V) and Y - X spreads over about 3 mV. A fifth tail unit for the output stage (10 uA) narrowed the spread
  only from 3.05 to 2.8 mV for 2 uA more, so we kept 8 uA and centred the device on the spread.
- **Worst of 10 draws 79.9 dB at tt.** With 320/4 pairs the draws' own Y - X and pair offset still reached the
  limit. Pairs of 480/6 (2880 um^2 each) gave 83 to 84 dB worst draws at tt, ss_hot and ff, 70 C, 1.1 V, more
  headroom for the feedback pair (+5 mV) and T0 24.7 at ff, 70 C, 1.1 V. Tails at L = 16 were tried first and
  changed the CMRR by less than 4 dB either way, so the tails stay at 100/8.
- **CMRR's best point is not at Y = X.** Sizing the common-source device for Y = X (1100/4) left the worst of
  ten draws at 80.3 dB at ff, 70 C, 1.1 V. The CMRR peaks with Y about 2 mV below X at tt and near Y = X at
  70 C, so we sized the device on the CMRR itself: at 1160/4 the worst draws are 88.4, 87.9 and 89.5 dB at tt,
  ss_hot and ff, 70 C, 1.1 V (schematic runs), with Y - X from -3.0 to +0.1 mV.
- **Y - X of -5.4 mV at the cold crossings at 1.3 V.** `make crossings` found the mirror-balance row missed
  at ff and ss, 0 C, 1.3 V, where the string takes its largest share of the output-stage current. The CMRR
  there is 102.4 and 96.8 dB, so the block works; the case is kept as the row cmrr_cold_high_supply
  (ss_cold at 1.3 V, 99.9 dB) and the Y - X miss stands in the pending list.
- **The noise bench stopped with an error after the trim switches became lvt.** Its split by device group named
  the switches as nfet_01v8 instances, and ngspice refuses a vector that does not exist, so noise_1khz went
  unmeasured. The split now runs only where its names exist and the figures print apart from it.

## Drawn core

Figures from `signoff extract signoff/gg_dda.toml gg_dda` and `signoff run signoff/gg_dda.toml` while drawing.

- **3,384 via.5a errors on the generated source and drain stripes.** The generators' metal 1 stripes are
  0.23 um wide, narrower than a 0.26 um via1, so the stripe did not cover the via's corners past its ends.
  Every via the script places now has its lower metal 0.06 um past the cut in one direction and its upper
  metal in the other.
- **382 latch-up spacing errors (LU.2, LU.3).** Arrays about 200 um wide had taps only in the outer rings. A
  tap stripe now runs in every gate channel and every gap between rows, tied to the ring on local
  interconnect. The resized 30 um wide pair units failed again (86 errors), because half their width plus the
  channel is over 15 um, so the pair units are 24 um wide.
- **licon.2 and mcon.2 at a trial ring's corners.** The contact stripes of two sides met at the corners; they
  now stop 1 um short of each corner.
- **The resized schematic failed LVS before any comparison.** The estimated wire loads in the core's schematic
  are ideal capacitors, which the LVS refuses. They were removed, as a drawn block's schematic should be, and
  the macro's benches simulate the core's extraction instead.

## Whole macro drawn

Met while drawing `layout/gg_analog.tcl`, each found by the script's own Magic DRC or by `signoff run
signoff/gg_analog.toml` (lvs) in a working copy.

- **Two blocks named a unit cell alike.** The comparator, the string and the bias each drew cells called
  `inv_n` or `pair`; read into one library, Magic kept the first and placed it for the second ("cell
  definition inv_n reused"), so the top would have held the wrong devices. Each block's script now gives every
  cell it draws the block's name in front before it writes its GDS; only the kit's generated devices, alike in
  name and content, are shared.
- **The bias's resistor became res_generic_po.** The top read each block's GDS as editable cells and wrote them
  again after its own DRC check, which loads a CIF style of its own, after which Magic writes no RPM layer
  (as the string's note below found): LVS of the top counted the bias's resistor as res_generic_po. The top
  reads every block readonly, so Magic writes each back as it was drawn, and writes its GDS before the check.
- **Labels painted into the comparator.** The first script looked up each block's labels while routing, and
  `load` of a block made it the edit cell, so the routes' labels and the LEF went to gg_comp. Every label the
  routes use is now read before the top is opened.
- **Stacked contacts failed met3.4 and met4.3.** Magic's via2 and via3 drawn on one spot, and metal 3 reaching
  past a via2 in one direction only, left the cut's enclosure short. Successive cuts now step 0.6 um along the
  wire, and the upper metal reaches 0.03 um past the cut in the other direction too.
- **MID over the DAC's resistor array.** A straight metal 5 route from MID's pin (the array's outer edge) down
  to the comparator crossed a few of the array's units and not their neighbours, which the rule on matched
  devices under unequal cover forbids. MID goes round the DAC's left side on metal 3 instead.
- **The string's pins moved to its right edge** (GT and VDD beside FB, after its redraw), where they face the
  core. VDD now joins the core's VDD line across the gap, and GT comes down the gap on metal 4, across FB's
  shields, then out along the string's lower edge.

### The blocks

- **The string's resistors came back as generic poly.** Its script wrote the GDS after `drc check`, which loads
  a CIF style of its own; after it even `cif ostyle gdsii` writes no RPM layer (86/20), and LVS found 9
  res_generic_po. The GDS is now written before the check.
- **The core's planted LVS fault stopped being caught.** The first version of the core's X and Y report stopped
  the script when a partner pair differed by more than 10 %, so the fault's `make gds` failed before LVS, which
  signoff counts as no catch. The report marks such a pair instead of stopping; LVS refuses the miswired core.
- **Magic's Tcl lacks `dict getdef` and `tcl::mathfunc::sum`,** and the core's report hit both; Magic still
  exits 0 after such an error, so `make gds` now removes each GDS first and fails where a script wrote none.
- **The core's X and Y report ended at its first extraction.** Once every block's cells took the block's name
  for the macro, Magic wrote each renamed cell's .ext under the name the cell was created as, ext2spice found
  none of them, and the script stopped in a Tcl error after writing its GDS; Magic exits 0, so `make gds`
  passed without the report. The renamed cells now get a path of their own before the extraction, which names
  their .ext as in the GDS; the report prints again (X 1257.6 fF, Y 1486.7 fF in all, partners within 1.9 %).
- **Ports inside the comparator and the bias.** Their first cuts labelled INP, INN, Q and VBP on metal 3 spines
  inside the cell (INP 8 um in from the edge) and the rails on the rings. Each signal now runs out on its
  metal 2 track to the cell's edge, INP and INN as mirror images, and the rails leave on metal 1 tabs.
- **The comparator-noise deck probed a device of the schematic.** It read `@m.xdut.xmip...`, which the
  extraction renames and draws as four 4/2 units. It now reads I_D and gm from the bench's own 16/2 copy of an
  input device set to INP, TAIL and DP at the end of the integration.
- **The DAC's VDD label sat 1.5 um inside its edge.** Its metal 2 stopped just above the inverters' VDD strap;
  it now runs to the pin row and is labelled at the edge.
- **The DAC's picture was 360 kB.** The picture's generator drew 1000 pixels across, which for a 194 x 709.5 um
  cell made it 3697 pixels tall; it now draws 1000 pixels along the longer side (23 kB).
- **The start-up bench read the bias's own device.** `@m.xbias.xp1` does not survive the extraction; the bench
  reads the reference through its own copy of the output branch (12.5/8 PMOS into a 10/1 NMOS diode). Three
  of its known-answer cases, whose stub is a lone PMOS diode on an ideal sink, now read 0.168 nA of 1 nA and
  1.0025 uA of 1 uA; they stay in the test as listed misses.
- **The compact DAC shorted MID to VSS.** Its first cut joined the MIM's two columns with metal 4 straps
  between the units, where the kit's MIM unit brings its bottom plate up to metal 4 on its right side; LVS
  read MID and VSS as one net. The twelve units now stand in one column that MID's metal 4 enters straight.
- **The compact DAC lost its array's RPM above 423 um.** With the switch tree redrawn, the array itself
  unchanged, 54 groups of units read back as generic poly: Magic's full DRC check, run before the GDS was
  written, left the RPM's bloat-all short in the later write (the same geometry, 86/20 missing above
  y = 422.8 um). The script now writes its GDS before the DRC check, as the shared primitives advise.
- **The DAC's fill blockage was never written.** Magic's sky130A technology locks its `fillblock` type, and
  `paint fillblock` painted nothing and said nothing; the GDS had none of 62/24, 105/52, 107/24, 112/4 or
  117/4, while DRC and LVS passed. The script now unlocks the type, paints it and fails where none was painted.
- **Thirteen met2.5 errors once the blockage was there.** Signoff's Magic DRC reads the blockage back as
  obstruction metal, and then refused each via1 where a metal 2 track ends at the via's centre (the divider's
  turns and VDD's via), which it had passed before. Those vias' metal 2 now also reaches 0.03 um past the cut
  along y.

### Fill blockage and the antenna check

- **Painted fill blockage wrote nothing.** `paint fillblock` left no paint and no GDS layer. The kit's
  technology locks the layer, and its device generators end with `tech revert`, which locks it again after
  any unlock made before them. An unlock beside each box was then enough to paint it.
- **Fill blockage in a block's GDS broke its DRC and its extraction.** Magic's sky130A technology reads the
  fill blockage layers (62/24, 105/52, 107/24, 112/4, 117/4) back as its obstruction types obsm1 to obsm5,
  which sit on the metal planes. signoff's Magic DRC of the core then found 7,824 false via-surround errors
  (via.5a), and the string 7 (met2.5), and the core's C-only extraction (`signoff extract`) came to 5,506 fF in
  all against 7,086 fF without the blockage. LVS still matched. The blocks' scripts now list their fill
  blockage instead of painting it, the signed-off GDS carries none, and `layout/fill.py` draws the lists into
  the macro's release GDS (`make fill`), which differs from the signed-off one only on those layers.
- **The antenna figures read 100 % for 410 of 400.** The first reading of Magic's log divided two whole
  numbers, which Tcl rounds down, so a violation by 2.5 % read as exactly at the limit; its test caught it, and
  the share is now taken in floating point.

- **The curves' titles named the blocks out of order.** `scripts/plots.tcl` sorted signoff's "NAME, extracted"
  lines together with the names it took from them, which held while the core was the only block drawn; with
  five it printed "extracted * gg_comp, extracted, * gg_dda", and gnuplot set each underscore as a subscript.
  The names are now gathered first and sorted alone, five of them read "all five blocks extracted", and the
  titles are plain text.

## Calibration logic

Bench faults met while writing the logic bench (`make logic`); the RTL needed no change.

- **Every cmp_clk pulse read as early.** The bench placed the second half of a cycle at a rising edge plus
  half the period, but the clock's half period is rounded to 1 ps, so that point fell 0.06 ps after the real
  falling edge and each pulse seemed to start before it. The bench now records the falling edges and
  compares with them.
- **A falling cmp_clk before any pulse.** cmp_clk goes from X to 0 when the reset first acts, which Verilog
  counts as a falling edge, and the pulse and edge lists fell out of step. A fall is now logged only after a
  rise.
- **Decisions 0.14 mV from MID.** The first imbalances, typed in as round values, put some decisions within
  0.2 mV of MID at OUT, where a small change in the model's figures would flip a decision and the expected
  code with it. The bench now centres each case between two codes from the model's own figures, and fails a
  case whose decision lies within 1 mV.

## Real-number model and its bench

Figures from `signoff sim signoff/gimgauge.toml model` and `signoff sim sweep/sweep.toml` runs while building.

- **The offset's REF sweep took 78 s at tt.** A `dc` sweep of REF from 0 to 60 mV passed through the clipped
  output, where most points needed gmin stepping. A secant search of operating points from VDD/60 reaches
  MID in three or four steps (12 s for the offset deck).
- **The secant search stopped short at ff_hot in a mismatch draw.** It asked for OUT within 2 uV of MID, but
  an operating point resolves OUT only to about reltol times its level, so two steps landed on the same
  solution and the slope came out zero. The search now stops within 100 uV at OUT, 3 uV at REF.
- **`.noise` saved nothing.** The amplifier's deck had a `.save` list, which leaves `.noise` without its
  vectors ("no data saved for Noise analysis"). The deck saves everything; it is small.
- **The comparator's noise from `.noise` at its balanced point was meaningless.** With CLK high the latch
  settled balanced at two corners (0.93 and 7.1 mV rms) and latched at the other three. The estimate now
  takes the input device's current and gm at the end of the integration from a transient, with the
  integration time from the same run.
- **The polynomial fit returned zero for whole-number inputs.** Tcl divided two integers when scaling x, so a
  fit of {1 2 3} failed its test; the scale is now a double.

## Sign-off's benches on the drawn macro

Met while answering the fifth review (Design review, Revision 5). Figures from `signoff sim` and `signoff run`
of 2026-12-24 in a working copy, one ngspice thread a run; CPU times are user seconds from `/usr/bin/time`.

- **The bias's own row could not fail for a dead start-up.** With the start-up device's gate on VN (the planted
  fault), `bias_ramp` read 1.034 uA at tt and passed 0.5 to 2 uA: both of its cases ramp the supply from zero
  with every node at ground, and the core then starts by itself. `bias_ramp` now also holds the bias at full
  supply with VBP at VDD and VN and RS at ground for 300 us, as the macro's startup bench does, and reports the
  smallest of the three readings; the fault moved from the macro's configuration to the bias's, where its
  build redraws the bias alone. Good bias 1.023 / 0.809 / 0.970 uA (tt / ss_cold / ff_hot_1v1, the three
  cases within 0.03 % of each other); faulted, the held case reads 4.5e-11 / 2.3e-15 / 1.3e-5 uA.
- **The start-up measurement's known answers tested a stub it does not fit.** The three cases that miss
  (amp_startup_dead, amp_startup_held_low, amp_startup_slow_low) put a lone PMOS diode on an ideal sink. The
  bench's copy of the bias's output branch (12.5/8 PMOS into a 10/1 NMOS diode) then has its drain at 0.433 V
  against the diode's 0.568 V (tt), so with 0.134 V more source-drain voltage it reads 1.0025 uA of 1 uA, and
  its gate doubles VBP's capacitance, so a 1 nA sink has not settled VBP in the 300 us window (0.168 nA). The
  cases stay in as listed misses with this cause. New cases give the stub both branches of the real mirror
  (xp1 on the sink, xp2 into xn1 as in gg_bias), where the copy reads xp2's own 1.00247 uA within 0.01 %, and
  the real bias with its start-up device xs removed, whose held case reads under 10 nA, so the row fails; the
  same pair of cases covers `bias_ramp`.
- **The real bias without its start-up device started in the held window on a stub core.** The first case of
  the bias without xs in the startup bench read 1.04 uA held: the stub core had no gate on VBP, and with only
  the mirror's gates on VBP, leakage pulled it low enough within 300 us for the core to start. With VBP loaded
  by the core's three 100/8 gates, as on the drawn core and in `bias_ramp`, it stays off. The case's stub core
  carries those gates.
- **The core's own bench put ideal parts where three blocks belong.** `core.sp` fed the bias as an ideal 1 uA,
  REF as an ideal 20 mV and the string as two resistors, and read only the no-input point (180.5 mV of
  feedback-pair headroom at ff_hot_1v1 against `ac`'s 166.9 mV at +-9 mV). It now wires the bias, string, DAC
  and comparator as gg_analog does, runs the calibration's trim search and reads the three DC inputs through
  the headroom part of `ac` (benches/headroom.inc, one copy for both): 264.4 / 310.5 / 166.9 mV (tt / ss_cold /
  ff_hot_1v1), as `ac` reads. With the four other blocks from their schematics, signoff failed the row in the
  core's analog configuration ("has no layout yet; met on the schematic"), so they carry their layouts there
  and are simulated from their extractions too (the configuration's CPU time 71 s to 153 s, its DRC and LVS
  now covering the five).
- **A third of sign-off's CPU time repeated work.** The comparator's 30 offset draws ran in the macro's `comp`
  and again in gg_comp's `comp_offset`; each offset search bracketed +-40 mV and halved 12 times; `dac` ran 128
  `.ac` in every mismatch draw, which no draw row reads; gg_dac repeated `dac` at three corners; the model's
  planted fault reran the model bench at five corners; every layout fault redrew all six layouts; and the
  configurations ran one after the other. Now gg_comp's row is the nominal offset at its three corners; the
  search brackets +-10 mV (about 7 sigma) and halves 9 times (a 39 uV window), 11 decisions in place of 14; the
  draws run `dac_draws` (the same sweep through benches/dac_sweep.inc, with no `.ac`); gg_dac has its own
  `dac_ends` (codes 0 and 127 and MID by two operating points); the model's fault is aimed at a row at tt
  alone; a layout fault redraws its own block (`make gds CELLS=NAME`); and `make test` runs the seven
  configurations side by side.
- **A shorter decision window moved a slow-corner offset.** Ending each decision's transient at 400 ns in place
  of 600 ns (200 ns after the clock's edge in place of 400 ns) cut gg_comp's three corners from 39 to 27 CPU
  seconds, but its ss_cold offset read 0.098 mV against 0.215 mV: a decision near the threshold had not
  settled the same way by then, although Q was within the logic windows. The window stays at 600 ns.
- **An offset test case sat outside the narrower bracket.** comp_ideal_inn_offset put INN 10 mV off the
  bracket's centre with a 1 mV comparator, so its crossing lay at 11 mV, past the new +10 mV end, and the
  search failed at the end as it should. INN is now 5 mV off the centre; new cases at +-12 mV fail at the
  ends and cases at +-9 mV read their offset.

## Power-down, supply current at every corner and supply rejection

- **The macro drew 41.6 uA at ff_hot.** The constant-gm bias's current rises at ff and 70 C, and the tails,
  the output stage's load and the string all follow it: 32.3 uA at tt and 41.6 uA at ff_hot in an operating
  point of the extracted blocks, over the 40 uA that a harvester sized for its worst corner needs. The
  bias's two degeneration units are 80 um long in place of 70 (0.875 uA a branch, tails of 7 uA at tt), and
  the output stage's common-source device is 1080/4 in place of 1160/4 for the same mirror balance at the
  lower current: 28.9 uA at tt and 37.1 uA at ff_hot in the same operating point, bandwidth, phase margin,
  noise and THD met again at every corner (their margins in the Review figures).
- **The DAC's power-down failed DRC and LVS as first drawn.** The line that joins the ENB inverter's drains ran
  straight between them, 0.05 um from both gate pads (m1.2), and the inverter's NMOS source via sat 0.12 um
  under its gate pad; the top switch's drain line stopped one finger short, so its 25th finger stood alone (LVS:
  10 pfet_01v8 in the layout against 9); and its p-diffusion reached 17 um from the well's one tap (LU.3). The
  line now jogs 0.4 um to the drains' right, the via sits lower, the drain line reaches the last finger and a
  second well tap stands right of the inverter (`signoff run signoff/gg_dac.toml --only drc,lvs`: both pass).
- **A start-up left running in standby.** With the leaker chain of the bias's start-up left on VDD while EN is
  low, the chain feeds the start-up node that the hold-down keeps at VSS: 70 nA at tt of a 0.1 uA limit
  (standby bench, schematics, the cut's gate on VSS). The chain is cut at its VDD end by a PMOS on ENB: 1.2 nA
  at tt and 54 nA at ff_hot on the extracted blocks.

## Full-scale CMRR

The stretch row cmrr_full_scale (80 dB) reads the worse of the 50 Hz CMRR at +9 and -9 mV of DC input after
calibration. Figures are from `signoff sim signoff/gimgauge.toml BENCH --corner CORNER --schematic -j 1`, one
corner a run, on 2026-12-24 (start times UTC); "scratch" marks ngspice on a copy of the deck that signoff
wrote for that corner with the core alone changed. Before the attempts: tt 64.1, ss_cold 60.9, ss_hot 63.9,
ff_hot 67.2, ff_hot_1v1 68.6 dB (14:46, 14:43, 15:44, 14:46, 15:45). Each attempt was taken out again; the
core is as it was.

- **Sense-pair cascodes with their gates on VSS: 69.0 dB at ss_cold.** Two lvt PMOS, 480/1, between the sense
  pair's drains and Y and X, gates on VSS, the lowest bias there is (480/2 at 0.1 and 0.2 V left the pair
  almost no Vsd, 34 and 18 dB, scratch; on VSS 480/2 and 960/1 read 64.4 dB, 480/4 54.9). Worse of +-9 mV: tt
  85.9, ss_cold 69.0, ss_hot 81.3, ff_hot 71.5, ff_hot_1v1 71.6 dB (`cmrr`, 14:58 ss_cold, then 14:59 to
  15:03). `ac` and `noise` at ss_cold / ff_hot_1v1 (15:05 to 15:07) met every row: phase margin 85.2 / 86.1
  deg, bandwidth 25.6 / 26.7 kHz, feedback-pair headroom 307.9 / 164.0 mV, Y - X -2.25 / +0.69 mV, T0 32.4 /
  23.8, 54.4 / 60.0 nV/rtHz. From the pair's source (0.60 V) to Y (0.28 V) ff_hot leaves the cascode 0.10 V,
  3.4 Ut at 70 C, and elsewhere it removes only part of the error, since Y is not its main cause (below).
- **Cascodes bootstrapped to the inputs: 61.3 dB at ss_cold.** The same place, each gate on its own pair
  device's gate, 960/1 with the bulk on the source in its own well, so the pair's drain rides on the input
  common mode at a fixed Vsd (0.21 V at ss_cold) and sees neither Y nor the common mode. tt 64.9, ss_cold
  61.3, ss_hot 64.2, ff_hot 72.5, ff_hot_1v1 83.0 dB (15:08 to 15:13); `ac` and `noise` at ss_cold /
  ff_hot_1v1 met every row (85.3 / 86.1 deg, 25.6 / 26.7 kHz, 307.9 / 164.0 mV, -2.25 / +0.69 mV, T0 32.4 /
  22.9, 54.0 / 59.7 nV/rtHz; 15:14 to 15:16). Holding the drains did not move the error: it does not enter
  there.
- **Twice the second stage's gain: 60.6 dB at ss_cold.** The string's 241 kOhm sets the output conductance, so
  a longer common-source device (2160/8, scratch) left Y's swing at 22.1 mV from +9 to -9 mV (ss_cold) and
  61.1 dB; only its current raises the gain. Two load units (14 uA) and W = 2520 at the loads' density halved
  the swing to 11.1 mV and raised T0 from 32 to 56 (ss_cold) and 24 to 41 (ff_hot_1v1): tt 63.4, ss_cold 60.6,
  ss_hot 63.4, ff_hot 65.7, ff_hot_1v1 66.2 dB (15:16 to 15:21), with `ac` and `noise` met (86.0 / 86.4 deg,
  24.4 / 25.5 kHz, Y - X +0.54 / +1.66 mV, 54.3 / 59.8 nV/rtHz; 15:22 to 15:24) and the supply current at
  ff_hot 48.6 and 49.6 uA over the two `cal` draws against 40 (15:32). Y's swing is not the cause.
- **The cause: the sense pair's body effect and its tail, at unequal pair currents.** At +9 mV the loop holds
  the two sense devices at 2.62 and 3.14 uA (ss_cold; the feedback pair the other way). The common mode moves
  their source (0.82 V a volt) against a bulk on VDD, and at different currents they change threshold by
  different amounts (gmb/gm 0.2271 and 0.2265): 0.0006 of 0.82 V is -66 dB. The tail's change in current also
  splits in their ratio. In scratch copies at ss_cold (14:51 to 14:57) an ideal tail gave 65.7 dB, cascodes on
  ideally bootstrapped gates with it 66.4, and the pair's bulk on SS with an ideal tail 95.9. As circuits: the
  bulk on SS alone gave 70.0 dB at ss_cold but 44.7 at ff_hot (15:25, 15:27), and with a 1600/4 device, in its
  own well, below each 100/8 tail and the output-stage load, 86.4 at ss_cold, 44.6 at ff_hot, 67.4 at tt
  (15:28 to 15:31). At ff_hot the pair's bulk on its source lowers its Vsg by 0.16 V and leaves it 0.16 V of
  Vsd, 5.5 Ut at 70 C, where its output conductance still changes fast with Vsd: the CMRR with no input falls
  from 98 to 60 dB and the gain to 27.5 (an ideal tail and ideal drains at a fixed Vsd remove it, scratch). A
  fix needs at least the sense pair in a well on its own source with room for its Vsd at ff, 70 C (there its
  source sits at 0.44 V over the loads' 0.28 V) and a tail of higher output resistance; in scratch, a feedback
  tail fed through a copy of the sense pair (gates on INP and INN), so both tails move alike with the common
  mode, took ss_cold from 60.9 to 65.5 dB with no bias of its own. Pairs of 120/12 (Vsg up, SS at 0.61 V at
  ff_hot), both pairs' bulks on their sources and the self-cascoded tails still read 58.6 dB at ff_hot and
  59.9 at ff_hot_1v1 (scratch, 15:35 to 15:37; an ideal tail the same), and cascodes bootstrapped to the
  inputs on top of them 56.5 to 58.2 (15:39). The likely reading: at 70 C the pair, now in moderate inversion,
  no longer has gds in step with gm, and whichever device stands between the moving source and the fixed Y
  carries the common mode across it, with 0.33 V for both.

## Sign-off's run after the power-down

- **The whole clean-clone `.ci/run` took 154 CPU-minutes**, over the 150 allowed (2026-12-24 16:26 UTC, commit
  4df7a8c): the three new benches add about 8 minutes (enable 346 s, psrr 97 s, standby 29 s), and the DAC's
  benches ran 60 % longer than before the power-down (dac 493 s against 314 s, dac_draws 558 s against 363 s).
  Every operating point of the DAC's sweep fails its first plain Newton attempt from zero and then converges
  by gmin stepping (211 times in one `dac` run, before and after the power-down); with the string's new top
  switch the same deck at tt took 106 s against 85 s with the DAC as it was (ngspice alone), and the rest of
  the rise is the load of that run. The DAC's, the comparator's and the ac benches now go straight to gmin
  stepping (`.option noopiter`): at tt one `dac` run 106 s to 66 s, one `comp` draw 32.7 s to 22.9 s, one
  `ac` run 19.4 s to 14.9 s, the printed figures the same to the last digit (ngspice alone on signoff's decks,
  2026-12-24 17:00 to 17:10 UTC). `cmrr` gained nothing from it and keeps its default. That run took 153.7
  CPU-minutes (17:17 UTC, commit 4152903): the load of the machine moved the other benches as much. With the
  block configurations run one after another beside the macro's and the tone bench's two periods read from
  1.2 ms (ending at 3.2 ms, THD and gain at tt the same to the digits printed) it took 150.6 (17:53 UTC,
  commit c738535); with the cal deck ending at 1.1 ms (the cal, model and macro benches; nominal at ss_cold
  code 59, 22.722 uA and -0.1227 mV, as the enable bench reads them over its own window) it took 146.1 (18:44 UTC, commit a891b44).
- **Signoff's spec check stopped on the supply-rejection rows.** Their out_of_reach listed the three attempts
  as sentences, where signoff reads each entry as the path of a record; the first was taken for a file name
  and the check ended in an error before it judged any row, so the planted faults could not run either. Each
  attempt is now a record of its own under doc/attempts, which the rows name.
