# Review figures

Each finding of the Design review, where its failing case and fix are kept, is covered by a bench row. The
figures below are from the `signoff run signoff/gimgauge.toml` of 2026-12-23 on the schematics, with estimated
wire loads and no layout, at the four corners of the locked limits; draws are signoff's fixed-seed mismatch
samples. Per-corner figures come from the same run's logs under `build/signoff/gimgauge/spec/`.

## Findings and their runs

| finding | run that covers it | figure | stands |
|---|---|---|---|
| PMOS flavour and headroom | `ac`, rows headroom_feedback_pair (every corner and ff, 70 C, 1.1 V) and headroom_sense_tail | feedback pair 249 / 296 / 246 / 191 mV (tt / ss_cold / ss_hot / ff_hot), 153 mV at ff, 70 C, 1.1 V; sense tail 494 / 312 / 412 / 698 mV | met, 13 mV of margin at ff, 70 C, 1.1 V |
| mirror loads double the thermal noise | `noise`, row noise_1khz, split below | 55.1 / 56.1 / 60.6 / 54.9 nV/rtHz; the loads are the largest group | met |
| finite loop gain pulls the gain low | `ac` (a0_db, t0, gain_1k), rows gain_typical and gain from `tone` | A0 53.5 / 53.6 / 54.0 / 51.7 dB, T0 14.6 / 14.8 / 15.5 / 11.9 (8.8 at ff, 70 C, 1.1 V); tone gain 30.00 / 29.92 / 30.13 / 29.71 | met; T0 is below the 20 to 100 assumed in the budget, and tap 4 absorbs it at tt |
| Cc sized at the wrong corner | `ac`, rows bandwidth and phase_margin | bandwidth 37.6 / 28.7 / 30.4 / 49.6 kHz; phase margin 89.5 / 89.8 / 89.7 / 90.2 deg | met; the lowest bandwidth is at ss_cold, not ss_hot |
| comparator kick-back | `comp` with OUT's 20 pF and the real MID network, rows comparator_offset_sigma and comparator_offset_mean; `cal` row offset_after_trim | 30 draws at tt: sigma 1.65 mV, mean -0.22 mV; residual offset -0.12 to +0.14 mV over 8 cal runs | met; MID carries 21 pF of MIM |
| cal timing and t0 | `cal`, row done_time; `tests/cal_figures.test.sp` | done 0.824 / 0.816 / 0.816 / 0.831 ms after t0 = 100 us x 1.1/VDD; the figures block prints nothing when done never rises (test) | met |
| DAC unit resistor | `dac`, rows dac_code0, dac_code127, dac_dnl | 4.000 mV, 35.750 mV, DNL 3e-5 LSB at tt; mid_err_pct -7e-6 % | met; REF's Thevenin is 9.7 kOhm at code 127 at tt and 10.9 kOhm at ss_cold, over the 10 kOhm budget (noise row met) |
| the gain is a gm ratio | `ac` over 10 draws at tt, row gain_mismatch | 29.69 to 30.34, sigma 0.67 % | met |

The lesser findings stand as follows. `cal_err` clears on reset and is set only at an end code in the logic;
the bench that exercises both ends and a mid-range code is the logic bench, not built yet. The residual
versus supply after a calibration at 1.2 V belongs in the datasheet, not written yet. The slow hd Liberty corner
(1.28 V) says nothing at 1.1 V; the `cal` runs at ss_cold and ss_hot (1.1 V) are the transistor-level evidence
for the logic there, and they calibrated.

## Noise at 1 kHz by device group

Input-referred, nV/rtHz, from the `noise` bench's log (`.noise`, closed loop at tap 4, code 64). The groups add in
power; flicker of the pairs and loads is already inside their lines.

| group | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| input pairs | 29.3 | 29.6 | 32.1 | 29.4 |
| mirror loads | 43.6 | 44.7 | 47.7 | 43.3 |
| flicker of pairs and loads | 27.6 | 27.5 | 28.0 | 28.0 |
| tails | 0.2 | 0.2 | 0.3 | 0.3 |
| output stage | 0.9 | 0.9 | 1.0 | 1.2 |
| feedback string and switches | 12.6 | 12.8 | 14.5 | 12.5 |
| bias | 1.3 | 1.4 | 1.2 | 1.6 |
| bridge | 4.1 | 3.9 | 4.4 | 4.4 |
| DAC, comparator and start-up (remainder) | 9.9 | 10.0 | 11.6 | 9.9 |
| total | 55.1 | 56.1 | 60.6 | 54.9 |

## Bench run times

From the same run on 8 cores, one ngspice thread a run, as the time between a run's deck and the end of its
log. The whole run took 2 min 25 s of wall time and 18 min of CPU time, against a budget of 150 core-minutes.

| bench | runs | longest run | all runs |
|---|---|---|---|
| cal | 8 (2 draws at 4 corners) | 26 s | 189 s |
| tone | 4 | 54 s | 190 s |
| comp | 30 draws at tt | 25 s | 589 s |
| ac | 15 (4 corners, ff at 1.1 V, 10 draws) | 3 s | 32 s |
| startup | 4 | 16 s | 61 s |
| dac | 1 | 22 s | 22 s |
| cmrr | 10 draws at tt | 2 s | 16 s |
| noise | 4 | 3 s | 10 s |
