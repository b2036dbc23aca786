# Review figures

Each finding of the Design review, where its failing case and fix are kept, is covered by a bench row. Unless a
line says otherwise, the figures below are from the `signoff run signoff/gimgauge.toml` of 2026-12-23 (07:11) at
the five corners of the locked limits. The clean-clone `.ci/run` at 07:41 gave the same figures, and the row
cmrr_cold_high_supply (99.9 dB), added in between. In that run the amplifier core gg_dda is simulated from its C-only
extraction and the bias, feedback string, DAC and comparator from their schematics. signoff prints the macro's
rows as "met on the schematic" because four of its blocks are not drawn yet; its notes list gg_dda as
extracted. Draws are signoff's fixed-seed mismatch samples. Per-corner figures come from the same run's logs
under `build/signoff/gimgauge/spec/`.

## Findings and their runs

| finding | run that covers it | figure | stands |
|---|---|---|---|
| PMOS flavour and headroom | `ac`, rows headroom_feedback_pair (every corner and ff, 70 C, 1.1 V with low passives), headroom_sense_tail | smallest of no input and +-9 mV at the calibrated code: feedback pair 264 / 310 / 264 / 207 / 167 mV (tt / ss_cold / ss_hot / ff_hot / ff_hot_1v1), 170 mV at ff, 70 C, 1.1 V with low passives; sense tail 488 / 306 / 407 / 692 / 542 mV | met, 27 mV of margin at ff_hot_1v1 |
| mirror loads double the thermal noise | `noise`, row noise_1khz; split below | 50.6 / 51.6 / 56.5 / 50.4 / 57.1 nV/rtHz | met |
| finite loop gain pulls the gain low | `ac` (a0_db, t0), rows loop_gain, gain_typical and gain | T0 33.7 / 33.2 / 35.9 / 29.9 / 25.1; tone gain 29.96 / 29.85 / 30.04 / 29.95 / 29.80 | met; T0 is now inside the budget's 20 to 100 |
| Cc sized at the wrong corner | `ac`, rows bandwidth and phase_margin | bandwidth 36.7 / 27.7 / 29.5 / 49.6 / 28.6 kHz; phase margin 84.4 / 85.3 / 85.1 / 83.7 / 86.1 deg | met; the lowest bandwidth is at ss_cold |
| comparator kick-back | `comp`, rows comparator_offset_sigma and comparator_offset_mean; `cal` row offset_after_trim | 30 draws at tt: sigma 1.65 mV, mean -0.22 mV; residual offset -0.162 to +0.045 mV over 10 cal runs | met |
| cal timing and t0 | `cal`, row done_time; `tests/cal_figures.test.sp` | done 0.824 / 0.816 / 0.816 / 0.831 / 0.816 ms after t0 | met |
| DAC unit resistor | `dac`, rows dac_code0, dac_code127, dac_dnl, ref_thevenin | 4.000 mV, 35.750 mV, DNL 5e-5 LSB at tt; REF's Thevenin 7.1 / 8.0 / 8.3 / 6.3 / 8.3 kOhm, worst at code 127 | met |
| the gain is a gm ratio | `ac` over 10 draws, rows gain_mismatch (tt) and gain_mismatch_low_supply (ff_hot_1v1) | 29.49 to 30.29 at tt, 29.39 to 30.10 at ff_hot_1v1 | met |
| tails' ratio over mismatch (second review) | as above | as above | met |
| feedback pair at ff, 70 C, 1.1 V (second review) | `ac`, row headroom_feedback_pair_low_supply, and the corner ff_hot_1v1 | 170 mV with low passives, 167 mV with high | met |
| r3-1 the worst legal point had no corner | every row at ff_hot_1v1 | T0 25.1, gain 29.80 (29.39 to 30.10 over draws), CMRR 99.0 dB nominal and 86.7 dB worst of 10 draws | met |
| r3-2 CMRR follows the mirror's balance | `ac` row mirror_balance; `cmrr` rows cmrr_corners, cmrr_mismatch_corners, cmrr_50hz | Y - X -2.96 / -2.43 / +0.09 / -2.64 / -0.16 mV; CMRR 102.8 / 95.7 / 94.0 / 94.2 / 99.0 dB nominal; worst of 10 draws 87.0 dB (tt), 84.5 dB (ss_hot), 86.7 dB (ff_hot_1v1) | met; stretch 95 dB missed |
| r3-3 benches measured away from the calibrated point | `ac`, `cmrr` and `noise` search the code first; the code agrees with `tone`'s | code 60 / 59 / 59 / 60 / 59 in `ac`, `cmrr` and `tone` alike | met |
| r3-4 noise bench aborts on an extracted core | `noise` on the extracted core; `tests/cases/amp_noise_renamed_dda.sp` | figures print at every corner with gg_dda extracted; the renamed-device case prints vn_1k_nv and vn_int_uv | met |
| r3-5 a 10 pF MIM cannot be drawn as one device | `signoff run signoff/gg_dda.toml`, drc and lvs | Cc as six 29 x 29 um units, DRC clean, LVS matched | met |

The lesser findings stand as follows (figures from the `signoff run signoff/gimgauge.toml` of 2026-12-23
11:45). `cal_err` clears on reset and is set only at an end code: the `logic` bench searches past both ends
and at eight mid-range codes and resets mid-search, with 0 failures and 0 unknown outputs after reset. The
residual after a calibration at 1.2 V is -0.006 to +0.176 mV with the supply moved to 1.1 V and -0.180 to
+0.060 mV at 1.3 V (`supply` bench, extracted core), and the datasheet states it. The slow hd Liberty corner
(1.28 V) says nothing at 1.1 V; the `flow` bench's 978 ns setup and 0.21 ns hold slack hold at the slow and
fast hd corners, and the `cal` runs at ss_cold, ss_hot and ff_hot_1v1 (1.1 V) are the transistor-level
evidence for the logic there, and they calibrated. FB's Thevenin resistance is 7.7 / 8.6 /
9.0 / 6.8 / 9.0 kOhm (row fb_thevenin). CMRR at full-scale strain (+-9 mV of DC input after calibration) is
60.2 to 68.0 dB, printed as the stretch row cmrr_full_scale against 80 dB.

## Figures at the five corners

From the same run, nominal (no mismatch), at the calibrated code.

| figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_1v1 |
|---|---|---|---|---|---|
| code (`ac`, `cmrr`, `tone`) | 60 | 59 | 59 | 60 | 59 |
| A0 (dB) | 60.4 | 60.3 | 61.0 | 59.4 | 57.9 |
| loop crossover (kHz) | 30.3 | 23.4 | 24.9 | 39.8 | 24.0 |
| Y - X (mV) | -2.96 | -2.43 | 0.09 | -2.64 | -0.16 |
| CMRR at full scale, worse of +-9 mV (dB) | 63.5 | 60.2 | 63.4 | 66.3 | 68.0 |
| THD, 18 mV peak-to-peak (%) | 0.108 | 0.129 | 0.101 | 0.087 | 0.102 |
| integrated noise, 1 Hz to 2 kHz (uVrms) | 2.68 | 2.71 | 2.92 | 2.69 | 2.93 |
| supply current after calibration, `tone` (uA) | 32.3 | 25.8 | 30.1 | 42.2 | 30.0 |

The supply row holds at tt only: 33.4 to 34.3 uA over the two `cal` draws. At ff_hot the bias runs about 30 %
high and the macro draws 43 to 44 uA, which no row bounds.

## Noise at 1 kHz by device group

Input-referred, nV/rtHz, from the `noise` bench's log in a `signoff sim signoff/gimgauge.toml noise --schematic`
run of 2026-12-23 (the schematic names each device, the extraction does not). The extracted run gives the same
totals within 0.3 nV/rtHz. The groups add in power; the flicker of the pairs and loads is inside their lines.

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

## The drawn core

`layout/gg_dda.tcl` draws the core in 313 x 237 um (gg_dda.area_um2 = 74,409 from signoff's LVS). The
`signoff run signoff/gg_dda.toml` of 2026-12-23 passed Magic's and KLayout's DRC with no error, matched LVS,
caught the planted layout fault, and gave the core's own feedback-pair headroom on its extraction as 273.8 mV
(tt), 324.2 mV (ss_cold) and 180.5 mV (ff_hot_1v1), against 140 mV. The picture is `doc/gg_dda_layout.png`.

## Crossings

`make crossings` ran each block's shortest bench once on 2026-12-23 (07:31, 8.7 minutes at four runs at
once) at the five crossings that no locked corner holds, with the core extracted and the other blocks
schematic. Its generated table, with every figure, is `crossings/table.md`. The crossings are ss with low
passives at 1.1 V and 0 C (ss_cold_rlow) and 70 C (ss_hot_rlow), ff at 0 C with high passives at 1.1 V
(ff_cold_1v1) and 1.3 V (ff_cold_1v3), and ss at 0 C and 1.3 V with low passives (ss_cold_1v3).

| figure | limit | ss_cold_rlow | ss_hot_rlow | ff_cold_1v1 | ff_cold_1v3 | ss_cold_1v3 |
|---|---|---|---|---|---|---|
| bias reference current (uA) | >= 0.1 | 1.12 | 1.33 | 0.83 | 0.86 | 1.16 |
| phase margin (deg) | >= 55 | 83.5 | 83.5 | 85.6 | 85.2 | 83.1 |
| bandwidth (kHz) | >= 20 | 46.6 | 49.0 | 27.5 | 29.0 | 49.5 |
| gain at 1 kHz, nominal and 2 draws | 28.8 to 31.2 | 29.33 to 29.95 | 29.59 to 30.17 | 29.39 to 29.98 | 29.48 to 30.07 | 29.47 to 30.07 |
| T0 | >= 20 | 33.6 | 35.9 | 30.0 | 31.6 | 34.0 |
| feedback-pair headroom (mV) | >= 140 | 313 | 266 | 214 | 252 | 353 |
| sense-tail headroom (mV) | >= 150 | 293 | 393 | 440 | 605 | 456 |
| Y - X (mV) | within +-3.5 | -2.18 | +0.33 | -2.58 | **-5.44** | **-5.08** |
| CMRR, nominal (dB) | >= 80 | 94.0 | 92.8 | 109.5 | 102.4 | 96.8 |
| CMRR at full scale (dB, stretch) | >= 80 | 58.5 | 62.2 | 62.8 | 63.7 | 62.2 |
| comparator offset sigma / mean over 3 draws (mV) | <= 3 / +-1.5 | 1.39 / -0.86 | 1.47 / -0.91 | 1.46 / -0.61 | 1.48 / -0.56 | 1.43 / -0.81 |
| done (ms) | <= 1.5 | 0.816 | 0.816 | 0.816 | 0.831 | 0.831 |
| residual offset, 2 draws (mV) | +-0.75 | -0.085 to -0.067 | +0.010 to +0.026 | -0.078 to -0.059 | -0.105 to +0.037 | -0.115 to +0.029 |
| supply current, 2 draws (uA) | tt only | 36.0 to 37.1 | 41.5 to 42.6 | 26.7 to 27.5 | 28.4 to 29.2 | 38.4 to 39.5 |

Every block works at every crossing. Two project rows are missed there:

- The mirror's balance Y - X reaches -5.4 mV at ff, 0 C, 1.3 V and -5.1 mV at ss, 0 C, 1.3 V. The string's
  share of the output-stage current follows VDD/T and is largest there. The CMRR that the bound stands for
  holds (102.4 and 96.8 dB nominal; worst of 10 draws 91.2 and 84.6 dB in `signoff sim crossings/crossings.toml
  cmrr` at those two crossings). The case is kept as the row cmrr_cold_high_supply at ss_cold with 1.3 V
  (99.9 dB) and the Y - X miss stands in `signoff/pending`.
- The DAC's ends scale with the supply (3.667 mV at 1.1 V, 4.333 mV at 1.3 V, exactly 4 mV x VDD/1.2 V), so
  the rows dac_code0 and dac_code127, held at tt alone, read outside their 1.2 V limits here as they should.

The supply current reaches 42.6 uA at ss, 70 C, 1.1 V with low passives, where the constant-gm bias runs
high. The specification bounds it at 1.2 V and 27 C only, where it is 33.4 to 34.3 uA.

## Bench run times

From the `make test` of 2026-12-23 11:45 in the working tree (unit tests, the layout, `signoff run` on both
configurations) on 8 cores, one ngspice thread a run, as the time between a run's deck and the end of its log.
The whole target took 10 min 22 s of wall time and 54 min of CPU time, against a budget of 150 core-minutes:
the macro's rows 370 s and its three planted faults 200 s of wall time. `signoff run signoff/gg_dda.toml`
took under a minute. Eight runs at once slow each one down, so a single run takes less than the longest below.

| bench | runs | longest run | all runs |
|---|---|---|---|
| cal | 10 (2 draws at 5 corners) | 37 s | 334 s |
| tone | 5 | 86 s | 371 s |
| comp | 30 draws at tt | 26 s | 564 s |
| ac | 26 (5 corners, ff at 1.1 V, 10 draws at tt and at ff_hot_1v1) | 10 s | 225 s |
| cmrr | 37 (5 corners, ff at 1.1 V, ss_cold at 1.3 V, 10 draws at tt, ss_hot and ff_hot_1v1) | 10 s | 312 s |
| dac | 5 | 50 s | 239 s |
| startup | 5 | 26 s | 121 s |
| noise | 5 | 9 s | 41 s |
| supply | 5 (calibrated at 1.2 V) | 32 s | 146 s |
| model (block runs, model and transistor calibration) | 5 | 67 s | 324 s |
| logic | 1 | 1 s | 1 s |
| flow (OpenROAD, 2 cores) | 1 | 72 s | 72 s |
| faults (start-up at 5 corners, model at 5 corners, logic once) | 3 | 200 s wall | |
