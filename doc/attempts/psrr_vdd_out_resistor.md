# Supply rejection, attempt 3: a resistor from VDD to OUT

Rows psrr_50hz and psrr_1khz (>= 60 dB at every corner).

Change: a 241 kOhm resistor from VDD to OUT, equal to the feedback string from OUT to VSS, so that OUT's
resistive load returns to VDD/2: when the output follows VDD/2, the string's extra current comes from the
resistor and not from the common-source device, whose gate Y then need not move.

How it was run: ngspice, one thread, on a copy of the `psrr` deck that `signoff sim signoff/gimgauge.toml
psrr --corner ff_hot_1v1` wrote (every block extracted), an ideal 241 kOhm resistor added in the deck;
2026-12-24 15:28 UTC.

| corner | 50 Hz, as drawn | 50 Hz, with the resistor | 1 kHz, as drawn | 1 kHz, with the resistor |
|---|---|---|---|---|
| ff_hot_1v1 | 59.97 dB | 53.6 dB | 57.0 dB | 52.8 dB |

Result: worse, as in attempt 2: the calibrated code moved from 59 to 56. It would also halve the second
stage's gain and add 2.5 uA. Not kept.
