# Supply rejection, attempt 1: Cc halved

Rows psrr_50hz and psrr_1khz (>= 60 dB at every corner).

Change: the core's compensation from six 29 x 29 um MIM units (10 pF) to three (5 pF), for about twice the
loop's crossover, so that the output follows REF's share of the supply's tone with less lag at 1 kHz.

How it was run: ngspice, one thread, on copies of the `psrr` decks that `signoff sim signoff/gimgauge.toml
psrr --corner CORNER` wrote for ss_cold and ff_hot_1v1 (every block extracted), with three of the six Cc
units of the extracted core commented out; 2026-12-24, 15:00 to 15:20 UTC.

| corner | 50 Hz, 10 pF | 50 Hz, 5 pF | 1 kHz, 10 pF | 1 kHz, 5 pF |
|---|---|---|---|---|
| ss_cold | 63.9 dB | 63.9 dB | 58.3 dB | 60.5 dB |
| ff_hot_1v1 | 59.97 dB | 59.97 dB | 57.0 dB | 58.3 dB |

Result: 1 kHz gains 1.4 to 2.2 dB and still misses at ff_hot_1v1; 50 Hz does not move, since its error is in
phase with the tone: the bridge's imbalance returning through the ratiometric REF and the amplifier's own
supply sensitivity (see the pending list). Not kept: it spends phase margin and a redrawn core for no row
met.
