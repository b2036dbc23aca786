# Review figures

Each finding of the Design review, where its failing case and fix are kept, is covered by a bench row. Unless a
line says otherwise, the figures below are from the clean-clone `.ci/run` of 2026-12-24 started at 00:10 UTC
(commit 1100273; `make`, then `make test` with its `signoff run` of every configuration), at the five corners of
the locked limits. In that run all five analog blocks are drawn and the macro's benches simulate their C-only
extractions; only the kit's logic buffers (sky130_fd_sc_hd__buf_2) come from SPICE, which is why signoff
prints some rows as "met on the schematic". Draws are signoff's fixed-seed mismatch samples. Per-corner figures
come from the same run's logs under `build/signoff/gimgauge/spec/`.

## Findings and their runs

| finding | run that covers it | figure | stands |
|---|---|---|---|
| PMOS flavour and headroom | `ac`, rows headroom_feedback_pair (every corner and ff, 70 C, 1.1 V with low passives), headroom_sense_tail | smallest of no input and +-9 mV at the calibrated code: feedback pair 264 / 310 / 264 / 207 / 167 mV (tt / ss_cold / ss_hot / ff_hot / ff_hot_1v1), 170 mV at ff, 70 C, 1.1 V with low passives; sense tail 489 / 307 / 408 / 693 / 543 mV | met, 27 mV of margin at ff_hot_1v1 |
| mirror loads double the thermal noise | `noise`, row noise_1khz; split below | 50.9 / 51.9 / 56.9 / 50.7 / 57.5 nV/rtHz | met |
| finite loop gain pulls the gain low | `ac` (a0_db, t0), rows loop_gain, gain_typical and gain | T0 33.0 / 32.5 / 35.3 / 29.4 / 24.6; tone gain 29.95 / 29.83 / 30.03 / 29.93 / 29.78 | met; T0 is inside the budget's 20 to 100 |
| Cc sized at the wrong corner | `ac`, rows bandwidth and phase_margin | bandwidth 36.3 / 27.3 / 29.2 / 49.1 / 28.1 kHz; phase margin 84.4 / 85.3 / 85.1 / 83.7 / 86.1 deg | met; the lowest bandwidth is at ss_cold |
| comparator kick-back | `comp`, rows comparator_offset_sigma and comparator_offset_mean; `cal` row offset_after_trim | 30 draws at tt: sigma 1.39 mV, mean +0.12 mV; residual offset -0.093 to +0.144 mV over 10 cal runs | met |
| cal timing and t0 | `cal`, row done_time; `tests/cal_figures.test.sp` | done 0.824 / 0.816 / 0.816 / 0.831 / 0.816 ms after t0 | met |
| DAC unit resistor | `dac`, rows dac_code0, dac_code127, dac_dnl, dac_dnl_mismatch, ref_thevenin | 4.000 mV, 35.750 mV, DNL 5e-5 LSB at tt and 0.027 to 0.038 LSB over 10 draws; REF's Thevenin 7.2 / 8.0 / 8.3 / 6.4 / 8.3 kOhm, worst at code 127 | met |
| the gain is a gm ratio | `ac` over 10 draws, rows gain_mismatch (tt) and gain_mismatch_low_supply (ff_hot_1v1) | 29.80 to 30.17 at tt, 29.65 to 30.00 at ff_hot_1v1 | met |
| tails' ratio over mismatch (second review) | as above | as above | met |
| feedback pair at ff, 70 C, 1.1 V (second review) | `ac`, row headroom_feedback_pair_low_supply, and the corner ff_hot_1v1 | 170 mV with low passives, 167 mV with high | met |
| r3-1 the worst legal point had no corner | every row at ff_hot_1v1 | T0 24.6, gain 29.78 (29.65 to 30.00 over draws), CMRR 108.3 dB nominal and 90.8 dB worst of 10 draws | met |
| r3-2 CMRR follows the mirror's balance | `ac` row mirror_balance; `cmrr` rows cmrr_corners, cmrr_mismatch_corners, cmrr_50hz | Y - X -3.22 / -2.70 / -0.14 / -2.91 / -0.47 mV; CMRR 105.1 / 96.4 / 94.7 / 92.5 / 108.3 dB nominal; worst of 10 draws 90.0 dB (tt), 93.0 dB (ss_hot), 90.8 dB (ff_hot_1v1) | met, Y - X with 0.28 mV of margin at tt; stretch 95 dB missed |
| r3-3 benches measured away from the calibrated point | `ac`, `cmrr` and `noise` search the code first; the code agrees with `tone`'s | code 60 / 59 / 59 / 60 / 59 in `ac`, `cmrr` and `tone` alike | met |
| r3-4 noise bench aborts on an extracted core | `noise` on the extracted blocks; `tests/cases/amp_noise_renamed_dda.sp` | figures print at every corner with every block extracted; the renamed-device case prints vn_1k_nv and vn_int_uv | met |
| r3-5 a 10 pF MIM cannot be drawn as one device | `signoff run signoff/gg_dda.toml`, drc and lvs | Cc as six 29 x 29 um units, DRC clean, LVS matched | met |
| r4-1 `make` failed on a fresh clone | the clean-clone `.ci/run` above | `make` drew six layouts and ran `tone` at tt (gain 29.947, THD 0.114 %), then `make test` passed | met |
| r4-2 Cc covered one side of the mirror | `make gds` (the core's cover report); `signoff run signoff/gg_dda.toml`; the X and Y table below | 0.000 um^2 of MIM, metal 3 and metal 4 over every matched device; OUT to X 6.2 fF, from 48.8 fF | met; X and Y's totals do not agree within 10 % (below) |
| the four other blocks and the macro undrawn | `signoff run` of gg_bias, gg_comp, gg_dac, gg_fbstring and gg_analog | see The drawn blocks and the macro | met |
| benches loaded REF with 50 fF, not the core's 4.4 pF | `dac`, `comp` | as in the DAC and comparator rows above | met |
| only tap 4 was ever run | `taps`, rows gain_tap0, gain_tap7, gain_tap_step_min, gain_tap_step_max | tap 0 28.98 to 29.20, tap 7 30.46 to 30.72 V/V; steps 0.698 to 0.752 % | met |
| drift not measured | `drift`, rows drift_residual_cold and drift_residual_hot (calibrated at 27 C, read at 0 C and 70 C) | -0.106 to +0.072 mV at 0 C, -0.009 to +0.167 mV at 70 C | met |

The lesser findings of the earlier reviews stand as follows. `cal_err` clears on reset and is set only at an end
code: the `logic` bench searches past both ends and at eight mid-range codes and resets mid-search, with 0
failures and 0 unknown outputs after reset. The residual after a calibration at 1.2 V is -0.018 to +0.167 mV
with the supply moved to 1.1 V and -0.190 to +0.053 mV at 1.3 V (`supply` bench), and the datasheet states it.
The slow hd Liberty corner (1.28 V) says nothing at 1.1 V; the `flow` bench's 978 ns setup and 0.21 ns hold
slack hold at the slow and fast hd corners, and the `cal` runs at ss_cold, ss_hot and ff_hot_1v1 (1.1 V) are
the transistor-level evidence for the logic there, and they calibrated. FB's Thevenin resistance is 7.7 / 8.6 /
9.0 / 6.8 / 9.0 kOhm (row fb_thevenin). CMRR at full-scale strain (+-9 mV of DC input after calibration) is
60.3 to 68.3 dB, printed as the stretch row cmrr_full_scale against 80 dB.

## Figures at the five corners

From the same run, nominal (no mismatch), at the calibrated code; the clean-clone run of 2026-12-24 07:03 gave
the same figures to the digits shown.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v1 |
|---|---|---|---|---|---|
| code (`ac`, `cmrr`, `tone`) | 60 | 59 | 59 | 60 | 59 |
| A0 (dB) | 60.3 | 60.1 | 60.8 | 59.2 | 57.7 |
| loop crossover (kHz) | 30.0 | 23.0 | 24.6 | 39.3 | 23.6 |
| Y - X (mV) | -3.22 | -2.70 | -0.14 | -2.91 | -0.47 |
| CMRR at full scale, worse of +-9 mV (dB) | 63.6 | 60.3 | 63.5 | 66.3 | 68.3 |
| THD, 18 mV peak-to-peak (%) | 0.114 | 0.136 | 0.105 | 0.091 | 0.106 |
| integrated noise, 1 Hz to 2 kHz (uVrms) | 2.68 | 2.71 | 2.92 | 2.69 | 2.94 |
| supply current after calibration, `tone` (uA) | 31.9 | 25.5 | 29.7 | 41.6 | 29.4 |

The supply row holds at tt only: 31.7 to 32.1 uA over the two `cal` draws. At ff_hot the bias runs about 30 %
high and the macro draws about 42 uA, which no row bounds.

## Noise at 1 kHz by device group

Input-referred, nV/rtHz, from the `noise` bench's log in a `signoff sim signoff/gimgauge.toml noise --schematic`
run of 2026-12-23 (the schematic names each device, the extraction does not). The clean-clone run above, on
every block's extraction, gives totals within 0.5 nV/rtHz of these. The groups add in power; the flicker of the pairs and loads is inside their lines.

| group | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v1 |
|---|---|---|---|---|---|
| input pairs | 25.7 | 25.7 | 28.7 | 26.0 | 28.7 |
| mirror loads | 41.1 | 42.2 | 45.7 | 40.6 | 46.4 |
| flicker of pairs and loads | 16.6 | 16.6 | 16.9 | 16.7 | 16.7 |
| tails | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 |
| output stage | 0.4 | 0.4 | 0.5 | 0.5 | 0.7 |
| feedback string and switches | 11.4 | 11.5 | 13.1 | 11.4 | 13.1 |
| bias | 0.6 | 0.6 | 0.5 | 0.6 | 0.7 |
| DAC | 8.2 | 8.3 | 9.5 | 8.3 | 9.4 |
| bridge | 4.1 | 3.9 | 4.4 | 4.4 | 4.4 |
| total | 50.6 | 51.6 | 56.5 | 50.4 | 57.1 |

## The drawn blocks and the macro

Every block is drawn by its own script and signed off on its own; figures from the `signoff run` of each
configuration in the clean-clone `.ci/run` of 2026-12-24 07:03 (commit 7c3aeb1), where every one ended
SIGNOFF PASS.

| configuration | DRC, LVS | area (um^2, LVS) | its own rows on its extraction | planted fault |
|---|---|---|---|---|
| `signoff/gg_dda.toml` | clean, the five blocks (its bench wires them all) | 85,623 | headroom_feedback_pair_core 264.4 / 310.5 / 166.9 mV (tt / ss_cold / ff_hot_1v1) with the real bias, string, DAC and comparator at the calibrated code, >= 140 | sense_drain_swapped, caught by lvs |
| `signoff/gg_fbstring.toml` | clean | 18,499 | fb_thevenin_string 7.70 / 8.61 / 9.04 kOhm, <= 10 | string_tap_gate_swapped, caught by lvs |
| `signoff/gg_dac.toml` | clean; 2635 devices, 11 ports | 78,754 (111 x 709.5 um) | code0_drawn 4.000 mV and code127_drawn 35.750 mV at tt; the ends scaled to 1.2 V 3.9999 to 4.0000 and 35.747 to 35.750 mV and MID within -0.00024 % at three corners (`dac_ends`) | dac_tap_via_missing, caught by lvs |
| `signoff/gg_comp.toml` | clean | 3,081 | comparator_offset_drawn 0.254 / 0.215 / 0.529 mV with OUT's and MID's loads, within +-1.5 | comp_cross_couple_opened, caught by lvs |
| `signoff/gg_bias.toml` | clean | 4,833 | bias_reference_drawn 1.023 / 0.809 / 0.970 uA, smallest of a 1 ms and a 1 us ramp and 300 us held in the zero state, 0.5 to 2 | startup_gate_on_vn, caught by bias_reference_drawn |
| `signoff/gg_analog.toml` | clean; LEF check passed | 332,260 (747.5 x 444.5 um) | offset_after_trim_macro 0.109 mV at tt, within +-0.75 | |

The macro: `layout/gg_analog.tcl` places the five and wires them; Magic's and KLayout's DRC are clean, LVS
matches the macro's schematic, the LEF check passes, and the calibration on the macro's own C-only extraction
(14.3 pF of wiring in all) leaves 0.109 mV of input offset at tt. In the same run `make fill` drew 108,575 um^2
of fill blockage on each of metals 1 to 5 into the release GDS (the core 78,723, the DAC 25,165 and the string
4,688 um^2), and `make antenna` listed 75 nets above a hundredth of their limits, none over, the largest
138.5 : 1 against 400 on metal 2 at the comparator's input gates (34.6 %). The core's extraction with its
blockage drawn into the GDS came to 5,506 fF in all against the signed-off 7,086 fF (`signoff extract` of
2026-12-24 05:21), which is why the signed-off GDS carries none.

### The core's cover and its mirror nodes

The core's script measures, for every unit of every matched device, the area under MIM, metal 3 and metal 4:
0.000 um^2 of each on S1, S2, F1, F2, TS, TF, TO, LX, LY and MO (`make gds`). It then runs Magic's flat C-only
extraction, as signoff's, and reports the mirror nodes:

| capacitance | X | Y | agree |
|---|---|---|---|
| in all | 1257.6 fF | 1486.7 fF | no: 16 % |
| to OUT | 6.20 fF | 590.4 fF, of which Cc's units and their fringe 462.3 fF | no (Cc joins OUT and Y by design) |
| to OUT, the top cell's wires alone | 6.05 fF | 8.15 fF | no: 2.1 fF apart |
| to VSS | 752.5 fF, with the gates of both mirror loads | 396.8 fF, with the output device's gates | no, by what each node drives |
| to the partner nets (X to INN and Y to INP, FB / REF, SS / SF, SF / SS, INP / INN, REF / FB, VDD) | 52.44, 52.36, 33.43, 23.12, 10.88, 10.96, 73.34 fF | 52.31, 52.27, 33.41, 22.76, 10.88, 10.84, 74.78 fF | within 0.0 to 1.9 % |

Where X and Y see mirror images of the layout they agree within 1.9 %. Their totals and OUT's coupling differ,
and they should: X is the mirror's diode and carries the gates of all sixteen load units, Y drives the output
device's gates and Cc's top plate, whose fringe to OUT is most of OUT's coupling; before the redraw OUT's plate
coupled 48.8 fF to X. The fourth review's bound of 10 % on X's and Y's total capacitance was ill-posed, and it
is no longer held. X sits at the diode's 1/gm, about 4 kOhm, and Y is the Miller node. At 50 Hz their
229 fF difference is 72 pS, against about 80 nS of the pairs' output conductance, 60 dB under the
common-mode error the CMRR rows measure. A chopper that swaps the pairs' drains leaves X and Y unchopped, so a
fixed difference between them cancels between its phases; what it needs balanced are the four pair-drain
nodes between the pairs and its switches. The figures above stay as the record of the drawn core.

## Crossings

`make crossings` ran each block's shortest bench once on 2026-12-24 (started 06:12, 11.4 minutes at four runs
at once, 37.7 CPU-minutes) at the five crossings that no locked corner holds, with every block from its
layout's extraction (the compact DAC included) and only the kit's logic buffers from SPICE. Its generated
table, with every figure, is `crossings/table.md`. The crossings are ss with low passives at 1.1 V and 0 C
(ss_cold_rlow) and 70 C (ss_hot_rlow), ff at 0 C with high passives at 1.1 V (ff_cold_1v1) and 1.3 V
(ff_cold_1v3), and ss at 0 C and 1.3 V with low passives (ss_cold_1v3).

| figure | limit | ss_cold_rlow | ss_hot_rlow | ff_cold_1v1 | ff_cold_1v3 | ss_cold_1v3 |
|---|---|---|---|---|---|---|
| bias reference current (uA) | >= 0.1 | 1.10 | 1.31 | 0.81 | 0.85 | 1.15 |
| phase margin (deg) | >= 55 | 83.5 | 83.4 | 85.6 | 85.2 | 83.0 |
| bandwidth (kHz) | >= 20 | 46.2 | 48.6 | 27.0 | 28.5 | 49.3 |
| gain at 1 kHz, nominal and 2 draws | 28.8 to 31.2 | 29.77 to 29.86 | 29.98 to 30.10 | 29.79 to 29.89 | 29.88 to 29.97 | 29.89 to 29.99 |
| T0 | >= 20 | 33.0 | 35.3 | 29.2 | 30.8 | 33.6 |
| feedback-pair headroom (mV) | >= 140 | 313 | 266 | 213 | 252 | 353 |
| sense-tail headroom (mV) | >= 150 | 294 | 393 | 441 | 605 | 456 |
| Y - X (mV) | within +-3.5 | -2.40 | +0.13 | -2.93 | **-5.77** | **-5.25** |
| CMRR, nominal (dB) | >= 80 | 94.5 | 93.3 | 139.3 | 100.1 | 97.2 |
| CMRR, worst of 3 draws (dB) | >= 80 | 88.7 | 94.6 | 88.8 | 87.5 | 91.9 |
| CMRR at full scale (dB, stretch) | >= 80 | 58.6 | 62.3 | 62.9 | 63.7 | 62.3 |
| comparator offset sigma / mean over 3 draws (mV) | <= 3 / +-1.5 | 0.42 / +0.47 | 0.58 / +0.50 | 0.50 / +0.81 | 0.49 / +0.88 | 0.50 / +0.59 |
| done (ms) | <= 1.5 | 0.816 | 0.816 | 0.816 | 0.831 | 0.831 |
| residual offset, 2 draws (mV) | +-0.75 | -0.133 to -0.081 | -0.026 to +0.018 | -0.136 to +0.149 | +0.015 to +0.025 | +0.017 to +0.026 |
| supply current, 2 draws (uA) | tt only | 34.1 to 34.5 | 39.7 to 40.1 | 25.2 to 25.5 | 26.9 to 27.2 | 36.6 to 37.0 |

Every block works at every crossing. Two project rows are missed there:

- The mirror's balance Y - X reaches -5.77 mV at ff, 0 C, 1.3 V and -5.25 mV at ss, 0 C, 1.3 V (-5.44 and
  -5.08 mV in the run of 2026-12-23 with four blocks schematic). The string's share of the output-stage
  current follows VDD/T and is largest there. The CMRR that the bound stands for holds (100.1 and 97.2 dB
  nominal, 87.5 and 91.9 dB worst of three draws). The case is kept as the row cmrr_cold_high_supply at
  ss_cold with 1.3 V, and the Y - X miss stands in `signoff/pending`.
- The DAC's ends scale with the supply (3.667 mV at 1.1 V, 4.333 mV at 1.3 V, exactly 4 mV x VDD/1.2 V), so
  the rows dac_code0 and dac_code127, held at tt alone, read outside their 1.2 V limits here as they should.

The supply current reaches 40.1 uA at ss, 70 C, 1.1 V with low passives, where the constant-gm bias runs
high. The specification bounds it at 1.2 V and 27 C only.

## Bench run times

Before the fifth review's repairs, from the clean-clone `.ci/run` of 2026-12-24 00:10 (commit 1100273) on 8 cores, one ngspice thread a run, as the
time between a run's deck and the end of its log; for its first quarter hour a second sign-off run, two cores wide, shared
the machine. The whole `.ci/run` (`make`, then `make test`: unit
tests, the six layouts, `signoff run` on all seven configurations) took 37 min 07 s of wall time and 147.8 min of
CPU time (8,765 s user, 105 s system, from `/usr/bin/time`). The `signoff run signoff/gimgauge.toml` within it
took 765 s for its rows and 329 s for its three planted faults; its benches below add up to about 114
core-minutes, under the budget of 150. On a 2-core machine, if its work divided evenly, the whole `.ci/run`
would take about 148 / 2 = 74 minutes, inside CI's 120 (an estimate, not a run).

| configuration | bench | runs | longest run | all runs |
|---|---|---|---|---|
| gimgauge | comp | 30 draws at tt | 59 s | 1389 s |
| gimgauge | dac | 15 (5 corners, 10 draws at tt) | 95 s | 1311 s |
| gimgauge | tone | 5 | 121 s | 591 s |
| gimgauge | model (block runs, model and transistor calibration) | 5 | 121 s | 559 s |
| gimgauge | cal | 10 (2 draws at 5 corners) | 59 s | 527 s |
| gimgauge | cmrr | 37 (5 corners, ff at 1.1 V, ss_cold at 1.3 V, 10 draws at tt, ss_hot and ff_hot_1v1) | 17 s | 500 s |
| gimgauge | ac | 26 (5 corners, ff at 1.1 V, 10 draws at tt and at ff_hot_1v1) | 20 s | 407 s |
| gimgauge | startup | 5 | 47 s | 217 s |
| gimgauge | supply | 5 (calibrated at 1.2 V) | 38 s | 189 s |
| gimgauge | taps | 5 | 15 s | 72 s |
| gimgauge | flow (OpenROAD, 2 cores) | 1 | 73 s | 73 s |
| gimgauge | noise | 5 | 14 s | 61 s |
| gimgauge | drift | 5 | 12 s | 54 s |
| gimgauge | logic | 1 | 1 s | 1 s |
| gimgauge | faults (start-up at 5 corners after `make gds`, model at 5 corners, logic once) | 3 | 329 s wall | |
| gg_comp | comp_offset | 30 draws at tt | 34 s | 785 s |
| gg_dac | dac | 3 | 85 s | 246 s |
| gg_analog | cal, on the macro's own extraction | 1 | 53 s | 53 s |
| gg_bias, gg_dda, gg_fbstring | bias_ramp, core, string | 3 each | 1 s | 6 s |

Each block's configuration also extracts its layout and runs its planted fault through `make gds`, about 2
minutes each; the macro's DRC took 49 s and its LVS 24 s.

### After the repeats went (fifth review, r5-4)

Two clean-clone `.ci/run`s with an empty HOME on 8 cores, each `make`, then `make test` with the seven
configurations side by side and the antenna check beside them; CPU is user plus system time from
`/usr/bin/time`, the bench figures the time between a run's deck and the end of its log in the second run.

| run | commit | wall | CPU | every configuration |
|---|---|---|---|---|
| 2026-12-24 00:10, before | 1100273 | 37 min 07 s | 147.8 min | SIGNOFF PASS |
| 2026-12-24 06:31, the repeats gone, configurations side by side | 7555bb8 | 21 min 55 s | 111.8 min | SIGNOFF PASS |
| 2026-12-24 07:03, and the search from the bracket's middle, draws of ac and cmrr reading their rows alone, no second drawing | 7c3aeb1 | 22 min 09 s | 117.5 min | SIGNOFF PASS |

Wall time is under the 25 minutes set for it. CPU time is under the 150 CPU-minutes allowed but over the 100
aimed at, and it moved the wrong way between the two runs although the second did less: every bench of the
second run took 7 to 17 % longer than the same bench in the first (cal 1051 against 901 s, tone 909 against
800 s), and gg_analog's single cal 219 against 143 s. The machine itself slows under load. One `ac` deck of
the first run's folder took 10.1 s of user time alone and 12.9 to 15.5 s with eight copies at once
(2026-12-24 06:55), so a fully loaded machine adds about 38 % to every run's CPU time. The work the two
runs did, taken alone, comes to about 81 to 85 CPU-minutes, an estimate from that factor, not a run. This
stands in `signoff/pending` as ci_cpu_time.

| configuration | bench | runs | longest run | all runs |
|---|---|---|---|---|
| gimgauge | cal | 10 (2 draws at 5 corners) | 113 s | 1051 s |
| gimgauge | comp | 30 draws at tt, 9 decisions each | 43 s | 1043 s |
| gimgauge | tone | 5 | 185 s | 909 s |
| gimgauge | model (block runs, model and transistor calibration) | 5 | 149 s | 717 s |
| gimgauge | cmrr | 57 (5 corners, ff at 1.1 V, ss_cold at 1.3 V, 10 draws at tt, ss_hot, ff_hot_1v1, ff_hot, ss_cold) | 20 s | 662 s |
| gimgauge | dac_draws | 10 draws at tt, no `.ac` | 41 s | 363 s |
| gimgauge | supply | 5 | 72 s | 342 s |
| gimgauge | ac | 26 (5 corners, ff at 1.1 V, 10 draws at tt and at ff_hot_1v1) | 26 s | 325 s |
| gimgauge | dac | 5 | 72 s | 314 s |
| gimgauge | startup | 5 | 60 s | 274 s |
| gimgauge | taps | 5 | 18 s | 79 s |
| gimgauge | noise | 5 | 18 s | 75 s |
| gimgauge | flow (OpenROAD, 2 cores) | 1 | 73 s | 73 s |
| gimgauge | drift | 5 | 15 s | 61 s |
| gimgauge | logic | 1 | 0 s | 0 s |
| gimgauge | faults (model at tt, logic once) | 2 | 129 s wall | |
| gg_analog | cal, on the macro's own extraction | 1 | 219 s | 219 s |
| gg_comp | comp_offset, nominal at 3 corners | 3 | 58 s | 136 s |
| gg_dda | core, the real blocks and the trim search | 3 | 39 s | 87 s |
| gg_dac | dac_ends | 3 | 9 s | 127 s with its extraction |
| gg_bias, gg_fbstring | bias_ramp, string | 3 each | 6 s | 16 and 17 s |

### Rows changed after the fifth review

From the clean-clone `.ci/run` of 2026-12-24 07:03:

| finding | row | figure |
|---|---|---|
| r5-1 the DAC and the macro | gg_dac.area_um2, gg_analog.area_um2 (LVS) | 78,754 um^2 (from 137,643) and 332,260 um^2 (from 394,303) |
| r5-2 the bias's row could not fail | bias_reference_drawn (gg_bias), smallest of the 1 ms ramp, the 1 us ramp and 300 us held in the zero state | 1.023 / 0.809 / 0.970 uA (tt / ss_cold / ff_hot_1v1); with startup_gate_on_vn planted the held case reads near zero and the row fails |
| r5-4 repeats | comparator_offset_drawn (gg_comp), nominal offset at its three corners | 0.254 / 0.215 / 0.529 mV, within +-1.5 |
| r5-4 repeats | code0_drawn, code127_drawn at tt; code0_ratiometric_drawn, code127_ratiometric_drawn, mid_drawn at three corners (gg_dac, `dac_ends`) | 4.000 and 35.750 mV; scaled to 1.2 V 3.9999 to 4.0000 and 35.747 to 35.750 mV; MID -0.00024 to 0.0000 % |
| r5-4 repeats | comparator_offset_sigma and comparator_offset_mean (30 draws, +-10 mV bracket from its middle), dac_dnl_mismatch (`dac_draws`) | 1.392 mV and +0.122 mV; 0.026 to 0.042 LSB |
| r5-4 repeats | model_code_typical (model.code_err at tt), where comparator_inputs_swapped is aimed | 0 codes, and the fault caught |
| r5-5 CMRR draws at the weak corners | cmrr_mismatch_corners, now also at ff_hot and ss_cold | worst of 10 draws 85.09 dB at ff_hot, 88.10 dB at ss_cold, 92.84 dB at ss_hot, 89.72 dB at ff_hot_1v1 |
| r5-6 ideal parts in the core's bench | headroom_feedback_pair_core (gg_dda), the real blocks, at the calibrated code with no input and +-9 mV | 264.4 / 310.5 / 166.9 mV, from 273.8 / 324.2 / 180.5 mV with the ideal parts; `ac` reads the same at those corners |
| r5-7 fill and antennas | `make fill`, `make antenna` | 108,575 um^2 of blockage on each of metals 1 to 5 in the release GDS; no antenna violation, largest 138.5 : 1 against 400 |

## Sixth review: supply current at every corner, power-down and supply rejection

From the clean-clone `.ci/run` of 2026-12-24 18:44 UTC (commit a891b44), its `signoff run signoff/gimgauge.toml`, every block
from its drawn layout's extraction, nominal at the calibrated code unless a row says draws. The margin is
the least distance to the limit over the five corners, as a share of the limit.

| figure | limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v1 | least margin |
|---|---|---|---|---|---|---|---|
| closed-loop bandwidth into 20 pF (kHz) | >= 20 | 31.76 | 23.82 | 25.66 | 43.25 | 24.83 | 3.82 kHz, 19 % |
| phase margin (deg) | >= 55 | 84.75 | 85.70 | 85.44 | 84.03 | 86.52 | 29.0 deg, 53 % |
| input noise at 1 kHz (nV/rtHz) | <= 80 | 53.43 | 54.75 | 59.61 | 52.93 | 60.25 | 19.75, 25 % |
| THD, 18 mV pp at 1 kHz (%) | <= 1 | 0.171 | 0.208 | 0.143 | 0.132 | 0.136 | 0.79, 79 % |
| supply current after calibration, larger of 2 draws (uA) | <= 40 | 28.28 | 22.52 | 26.26 | 37.04 | 26.06 | 2.96 uA, 7.4 % |
| standby current, EN low (uA) | <= 0.1 | 0.0012 | | | 0.0536 (reported) | | 0.046 uA, 46 % |
| OUT with EN low (mV) | <= 20 | 0.60 | | | 1.01 | | 19.0 mV |
| done after EN's rise (ms) | <= 1.5 | 0.715 | 0.715 | 0.715 | 0.715 | 0.715 | 0.785 ms, 52 % |
| residual after EN low in mid-search and a power-up (mV) | within +-0.75 | +0.099 | -0.123 | +0.007 | +0.086 | +0.012 | 0.627 mV, 84 % |
| supply rejection at 50 Hz (dB) | >= 60 | 64.48 | 63.88 | 62.14 | 63.70 | 59.97 | -0.03 dB, missed |
| supply rejection at 1 kHz (dB) | >= 60 | 60.03 | 58.27 | 58.06 | 61.01 | 56.97 | -3.03 dB, missed |
| supply rejection at 100 kHz, stretch (dB) | >= 60 | 22.58 | 20.39 | 21.04 | 24.85 | 20.83 | missed |
| CMRR at full-scale strain, stretch (dB) | >= 80 | 64.20 | 61.03 | 63.99 | 67.17 | 69.01 | missed |
| CMRR, worst of 10 draws (dB) | >= 80 | 85.63 | 82.60 | 82.90 | 90.03 | 83.57 | 2.60 dB |

At tt the macro draws 28.3 uA, which leaves 11.7 uA of the 40 for the filter that follows. The standby
current is the mean from 50 to 90 us after EN falls, never an operating point; its two halves agree within
0.1 % at ff_hot and within 0.15 nA at tt, where it is 1.2 nA. The supply rejection's analysis and its three attempts are in the rows' out_of_reach and in
`signoff/pending`; full-scale CMRR's three attempts in the Design failures.

### Bench run times after the power-down

The clean-clone `.ci/run` of 2026-12-24 18:44 UTC (commit a891b44), empty HOME, 8 cores: 25 min 50 s of wall
time and 146.1 CPU-minutes (8,633 s user, 134 s system, from `/usr/bin/time`), every configuration SIGNOFF
PASS but gimgauge, OPEN on the two supply-rejection rows in `signoff/pending`. The runs of 17:17 (commit
4152903) and 17:53 (commit c738535) took 153.7 and 150.6 CPU-minutes before the last cuts (Design failures,
Sign-off's run after the power-down). Each bench figure is the time between a run's deck and the end of its
log in the `signoff run signoff/gimgauge.toml`, with seven runs at once beside the block configurations.

| configuration | bench | runs | longest run | all runs |
|---|---|---|---|---|
| gimgauge | comp | 30 | 52 s | 1220 s |
| gimgauge | cmrr | 57 | 23 s | 931 s |
| gimgauge | tone | 5 | 180 s | 871 s |
| gimgauge | cal | 10 | 83 s | 758 s |
| gimgauge | dac_draws | 10 | 40 s | 378 s |
| gimgauge | enable | 5 | 78 s | 363 s |
| gimgauge | dac | 5 | 76 s | 362 s |
| gimgauge | ac | 26 | 19 s | 326 s |
| gimgauge | startup | 5 | 76 s | 324 s |
| gimgauge | supply | 5 | 70 s | 320 s |
| gimgauge | taps | 5 | 23 s | 99 s |
| gimgauge | psrr | 5 | 23 s | 99 s |
| gimgauge | noise | 5 | 20 s | 86 s |
| gimgauge | drift | 5 | 17 s | 74 s |
| gimgauge | standby | 2 | 15 s | 28 s |

The model bench (block runs, the model's and the transistors' calibration at five corners), the logic bench,
the flow and the three planted faults are command runs with no deck of their own and are not in the table.

The clean-clone `.ci/run` of 2026-12-25 02:04 UTC (commit d49ae28, which changed documents alone), empty HOME,
8 cores: 23 min 04 s of wall time and 130.0 CPU-minutes (7,679 s user, 120 s system, from `/usr/bin/time`),
every configuration SIGNOFF PASS but gimgauge, OPEN on the rows in `signoff/pending`. Its benches were not
timed one by one; the table above is the run of 2026-12-24 18:44. The clean-clone run of 02:38 UTC (commit
be28f0d, which added the record above and the pending row's figure) took 26 min 24 s and 143.5 CPU-minutes
(8,480 s user, 130 s system) with the same verdicts; no bench changed between the two runs, and what made the
second 13.5 CPU-minutes longer was not measured.
