# gimgauge

gimgauge is a 1.2 V strain-gauge instrumentation amplifier macro for SKY130 (sky130A) with a gain of 30 V/V.
At power-up it cancels its own offset and its Wheatstone bridge's imbalance together: a successive-approximation
search moves a ratiometric 7-bit DAC on the V-- input of a differential difference amplifier (DDA) until the
output crosses a mid-supply tap. It is meant for an energy-harvested wireless strain sensor and draws about
30 uA at 1.2 V.

```
 bridge 4 x 1 kOhm, vexc 0.3 V        +------------------------- gg_dda -------------------------+
 INP (0.15 V) ---------------------->| V++  sense pair     pfet_01v8_lvt, own tail               |
 INN (0.15 V) ---------------------->| V+-                          > nfet_01v8_lvt mirror -> CS -+--> OUT (20 pF)
 FB  (about VDD/60) ---------------->| V-+  feedback pair  pfet_01v8_lvt, own tail   Cc (MIM)     |
 REF (4 to 36 mV) ------------------>| V--                                                        |
          ^                          +------------------------------------------------------------+
          |      gg_fbstring: res_high_po string OUT -> VSS, 8 taps near 1/30, GT[2:0] <-----------+
          |                   FB --------------------------------------------------------------^
   gg_dac: res_high_po unit string VDD -> VSS, 7-bit tree -> REF, MID tap at VDD x (1/2 + 1/320)
          |                 \ MID
   D[6:0] |                  gg_comp: StrongARM (nfet_01v8_lvt pair) + SR latch, Q = (OUT > MID) <-- OUT
          |                          ^ CMP_CLK         | Q
   gg_cal (SystemVerilog) -----------+-----------------+      CLK 32.768 kHz, RST_N -> DONE, CAL_ERR
   gg_bias: constant-gm beta multiplier with start-up -> VBP (both tails, output-stage load)
```

The closed-loop output is `OUT = (gm_s/gm_f) (V(INP) - V(INN) + V(REF) - Vos) / beta`. The two input pairs are
identical devices on identical tails, so the gain is the feedback string's ratio. REF and MID are both taps of
VDD, so the trimmed output sits at VDD/2 for the supply present during calibration.

## Blocks

| block | file | ports |
|---|---|---|
| bias | `cells/gg_bias.spice` | VDD VSS VBP |
| amplifier | `cells/gg_dda.spice` | VDD VSS INP INN FB REF OUT VBP |
| feedback string and gain trim | `cells/gg_fbstring.spice` | VDD VSS OUT FB GT0 GT1 GT2 |
| offset DAC and mid-supply tap | `cells/gg_dac.spice` | VDD VSS D0 .. D6 REF MID |
| comparator | `cells/gg_comp.spice` | VDD VSS CLK INP INN Q |
| analog top | `cells/gg_analog.spice` | VDD VSS INP INN OUT GT0 GT1 GT2 D0 .. D6 CMP_CLK CMP_Q |
| calibration logic | `rtl/gg_cal.sv` | clk rst_n cmp_q, code[6:0] cmp_clk done cal_err |

The calibration runs on reset: eight clock cycles of settling, then two cycles a bit from bit 6 down to bit 0,
and `done` rises 24 cycles after `rst_n`. `cal_err` is set when the search ends at code 0 or 127 with the
crossing outside the range. The gain-trim pins are static; tap 4 (GT = 100) is the nominal gain of 30.

## Results

Every figure below is from the `signoff run signoff/gimgauge.toml` of 2026-12-23 on the schematics (kind models,
no layout drawn yet), with estimated wire loads. "All corners" means tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C),
ss_hot (1.1 V, 70 C) and ff_hot (1.3 V, 70 C). The calibration, tone and supply-current rows run the whole macro
on transistors with the logic in ngspice's d_cosim.

| figure | limit | result (schematic) | worst at |
|---|---|---|---|
| residual input offset after calibration, 2 draws a corner | within +-0.75 mV | -0.117 to +0.138 mV | ss_hot |
| done after the supply crosses 1.1 V | <= 1.5 ms | 0.816 to 0.831 ms | ff_hot |
| supply current after calibration, 2 draws | <= 40 uA at tt | 30.05 to 30.71 uA | tt |
| gain at 1 kHz, tap 4 | 29.4 to 30.6 at tt, 28.8 to 31.2 all corners | 30.00 at tt, 29.71 to 30.13 | ff_hot |
| gain at 1 kHz over 10 mismatch draws (ac bench) | 28.8 to 31.2 | 29.69 to 30.34 | tt |
| THD, 18 mV peak-to-peak at 1 kHz | <= 1 % | 0.11 to 0.25 % | ss_cold |
| phase margin into 20 pF | >= 55 deg | 89.5 to 90.2 deg | tt |
| closed-loop bandwidth into 20 pF | >= 20 kHz | 28.7 to 49.6 kHz | ss_cold |
| input noise at 1 kHz | <= 80 nV/rtHz | 54.9 to 60.6 nV/rtHz | ss_hot |
| input noise, 1 Hz to 2 kHz (stretch) | <= 6 uVrms | 3.54 to 3.74 uVrms | ss_hot |
| CMRR at 50 Hz, worst of 10 draws at tt | >= 80 dB (stretch 95 dB) | 87.2 dB | tt |
| comparator offset over 30 draws | sigma <= 3 mV | sigma 1.65 mV, mean -0.22 mV | tt |
| DAC code 0, code 127 | 3.8 to 4.2 mV, 35.0 to 36.5 mV | 4.000 mV, 35.750 mV | tt |
| DAC DNL | <= 0.5 LSB | 3e-5 LSB | tt |
| bias start-up, reference current | >= 0.1 uA | 0.83 to 1.37 uA | ss_cold |
| feedback-pair headroom | >= 140 mV | 191 mV; 153 mV at ff, 70 C, 1.1 V | ff, 1.1 V |
| sense-tail headroom | >= 150 mV | 312 mV | ss_cold |

The CMRR stretch row (95 dB) is missed, and the real-number model, the logic bench and the OpenROAD flow are
not built yet; `signoff/pending` lists every open item with its reason. The Review figures give the
figures behind each finding of the Design review and the run time of every bench.

## Use

Two commands, from a clone on a machine with the kit and tools below:

```
make          # the whole macro at tt: calibration, then the 1 kHz tone
make test     # the project's own measurement tests, then signoff run and the pending list
```

`make` prints the final code, the done time, the residual offset, the supply current, the gain and the THD.
`make test` is what `.ci/run` calls.

`make crossings` runs each block's shortest bench once at the crossings of the specification's supply,
temperature and process ranges that no locked corner holds (slow transistors with low passives, fast and cold,
slow at 1.3 V) and writes `crossings/table.md`. It takes about ten minutes and stays out of CI.

## Tools

The project needs the machine's ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog,
tclsh, GNU make and the sky130A kit under `PDK_ROOT`. It also needs `signoff`, the sign-off command of this
project's machines, which runs the benches of `signoff/gimgauge.toml` at every corner and holds each figure to
the specification's limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. While items
stand in `signoff/pending`, a clean run ends `SIGNOFF OPEN`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | hand-written SPICE of each analog block |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks, one per bench, and the harness they share |
| `scripts/` | the tone bench's gain and THD from its waveform |
| `signoff/` | the configuration, the specification's locked limits and the pending list |
| `crossings/` | the configuration of the crossings, the script behind `make crossings` and its last table |
| `tests/` | tests of the project's own measurements; their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | design review, review figures, design failures |
