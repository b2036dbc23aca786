# Supply rejection, attempt 2: the output stage doubled

Rows psrr_50hz and psrr_1khz (>= 60 dB at every corner).

Change: a second output-stage load unit (two of one tail's size, 7 uA each, from VBP) and the common-source
device from 1080/4 to 2520/4 at the loads' density, for more second-stage gain and gm, so that Y need move
less when the output follows the supply.

How it was run: ngspice, one thread, on a copy of the `psrr` deck that `signoff sim signoff/gimgauge.toml
psrr --corner ff_hot_1v1` wrote (every block extracted), the extracted core's 54 output fingers widened from
20 to 46.67 um and its four load fingers repeated; 2026-12-24 15:28 UTC.

| corner | 50 Hz, as drawn | 50 Hz, doubled | 1 kHz, as drawn | 1 kHz, doubled |
|---|---|---|---|---|
| ff_hot_1v1 | 59.97 dB | 52.9 dB | 57.0 dB | 52.1 dB |

Result: worse. The calibrated code moved from 59 to 56, so the calibration cancels about 0.7 mV more of a
systematic offset through the ratiometric REF, and the supply error grows with it. It would also cost 7 uA,
over the 40 uA at ff_hot (48.6 and 49.6 uA in the full-scale CMRR attempt with the same stage). Not kept.
