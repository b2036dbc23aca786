# gimgauge

gimgauge is a 1.2 V strain-gauge instrumentation amplifier macro for SKY130 (sky130A) with a gain of 30 V/V.
At power-up it cancels its own offset and its Wheatstone bridge's imbalance together: a successive-approximation
search moves a ratiometric 7-bit DAC on the V-- input of a differential difference amplifier (DDA) until the
output crosses a mid-supply tap. It is meant for an energy-harvested wireless strain sensor and draws about
34 uA at 1.2 V.

```
 bridge 4 x 1 kOhm, vexc 0.3 V        +--------------------- gg_dda (drawn) ----------------------+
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
| amplifier (drawn) | `cells/gg_dda.spice`, `layout/gg_dda.tcl` | VDD VSS INP INN FB REF OUT VBP |
| feedback string and gain trim | `cells/gg_fbstring.spice` | VDD VSS OUT FB GT0 GT1 GT2 |
| offset DAC and mid-supply tap | `cells/gg_dac.spice` | VDD VSS D0 .. D6 REF MID |
| comparator | `cells/gg_comp.spice` | VDD VSS CLK INP INN Q |
| analog top | `cells/gg_analog.spice` | VDD VSS INP INN OUT GT0 GT1 GT2 D0 .. D6 CMP_CLK CMP_Q |
| calibration logic | `rtl/gg_cal.sv` | clk rst_n cmp_q, code[6:0] cmp_clk done cal_err |

The calibration runs on reset: eight clock cycles of settling, then two cycles a bit from bit 6 down to bit 0,
and `done` rises 24 cycles after `rst_n`. `cal_err` is set when the search ends at code 0 or 127 with the
crossing outside the range. The gain-trim pins are static; tap 4 (GT = 100) is the nominal gain of 30.

## Results

Every figure below is from the `signoff run signoff/gimgauge.toml` of 2026-12-23 (07:11; the clean-clone
`.ci/run` at 07:41 gave the same figures and the row cmrr_cold_high_supply, added in between). The amplifier core
is simulated from its C-only extraction ("extracted"); the bias, string, DAC and comparator are still
schematics, with estimated wire loads. "All corners" means tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C), ss_hot
(1.1 V, 70 C), ff_hot (1.3 V, 70 C) and ff_hot_1v1 (ff, 1.1 V, 70 C, passives high). The calibration, tone and
supply-current rows run the whole macro on transistors with the logic in ngspice's d_cosim; the small-signal
benches first find the calibrated code as the logic does and measure there.

| figure | limit | result (extracted core) | worst at |
|---|---|---|---|
| residual input offset after calibration, 2 draws a corner | within +-0.75 mV | -0.162 to +0.045 mV | ff_hot |
| done after the supply crosses 1.1 V | <= 1.5 ms | 0.816 to 0.831 ms | ff_hot |
| supply current after calibration, 2 draws | <= 40 uA at tt | 33.4 to 34.3 uA | tt |
| gain at 1 kHz, tap 4 | 29.4 to 30.6 at tt, 28.8 to 31.2 all corners | 29.96 at tt, 29.80 to 30.04 | ff_hot_1v1 |
| gain at 1 kHz over 10 draws (ac bench) | 28.8 to 31.2 | 29.49 to 30.29 at tt, 29.39 to 30.10 at ff_hot_1v1 | ff_hot_1v1 |
| THD, 18 mV peak-to-peak at 1 kHz | <= 1 % | 0.087 to 0.129 % | ss_cold |
| phase margin into 20 pF | >= 55 deg | 83.7 to 86.1 deg | ff_hot |
| closed-loop bandwidth into 20 pF | >= 20 kHz | 27.7 to 49.6 kHz | ss_cold |
| loop gain T0 | >= 20 (project) | 25.1 to 35.9 | ff_hot_1v1 |
| input noise at 1 kHz | <= 80 nV/rtHz | 50.4 to 57.1 nV/rtHz | ff_hot_1v1 |
| input noise, 1 Hz to 2 kHz (stretch) | <= 6 uVrms | 2.67 to 2.93 uVrms | ff_hot_1v1 |
| CMRR at 50 Hz, worst of 10 draws at tt | >= 80 dB (stretch 95 dB) | 87.0 dB | tt |
| CMRR at 50 Hz, nominal at every corner and at ss_cold with 1.3 V; worst of 10 draws at ss_hot and ff_hot_1v1 | >= 80 dB (project) | 94.0 to 102.8 dB; 84.5 dB | ss_hot |
| CMRR at full-scale strain, +-9 mV after calibration (stretch) | >= 80 dB (project) | 60.2 to 68.0 dB | ss_cold |
| mirror balance Y - X | within +-3.5 mV (project) | -2.96 to +0.09 mV | tt |
| feedback-pair headroom, no input and +-9 mV | >= 140 mV (project) | 167 mV | ff_hot_1v1 |
| sense-tail headroom, no input and +-9 mV | >= 150 mV (project) | 306 mV | ss_cold |
| FB and REF Thevenin resistance | <= 10 kOhm (project) | 9.0 kOhm, 8.3 kOhm | ff_hot_1v1 |
| comparator offset over 30 draws (schematic) | sigma <= 3 mV | sigma 1.65 mV, mean -0.22 mV | tt |
| DAC code 0, code 127 (schematic) | 3.8 to 4.2 mV, 35.0 to 36.5 mV | 4.000 mV, 35.750 mV | tt |
| DAC DNL (schematic) | <= 0.5 LSB | 5e-5 LSB | tt |
| bias start-up, reference current (schematic) | >= 0.1 uA | 0.83 to 1.37 uA | ss_cold |

The two CMRR stretch rows (95 dB over draws, 80 dB at full-scale strain) are missed. At two crossings that
`make crossings` ran outside CI (ff and ss at 0 C and 1.3 V), Y - X reaches -5.4 mV, outside the project's
+-3.5 mV, while the nominal CMRR there stays at 96.8 dB or more. The logic bench and the OpenROAD flow are
not built yet; `signoff/pending` lists every open item with its reason. signoff prints
the macro's rows as "on the schematic" because four blocks are not drawn yet; its notes name gg_dda as
extracted. The Review figures give the figures behind each finding of the Design review, the noise split,
the crossings and the run time of every bench.

### The drawn core

![gg_dda layout](doc/gg_dda_layout.png)

The core is 313 x 237 um, 74,409 um^2 (gg_dda.area_um2 from signoff's LVS in the `signoff run
signoff/gg_dda.toml` of 2026-12-23, which passed DRC, LVS and the core's own headroom row). Four identical
480/6 pair devices share one common-centroid array and n-well, the tails and the output-stage load are one
interdigitated row, the 1600/4 mirror loads are common-centroid with the 1160/4 common-source device beside
them at their finger width, and Cc is six 29 x 29 um MIM units over the NMOS. Every row ends in dummies.

### The real-number model

`model/gg_macro.sv` holds the macro as real numbers, with `rtl/gg_cal.sv` inside it. The `model` bench
measures its parameters at each corner in block runs (the DDA's offset, gain, loop gain, bandwidth, noise and
DC transfer, the DAC's ends and MID, the comparator's offset and an estimate of its noise), calibrates the model
with the cal deck's bridge and calibrates the macro on transistors. In the `signoff sim` of 2026-12-23 (08:46,
extracted core) the final codes agreed at ss_cold, ss_hot, ff_hot and ff_hot_1v1 and differed by one code at tt
(model 59, transistors 60), against the specification's one code. `make cal-sweep` runs the model over 1000
draws a corner of the amplifier's and the comparator's offsets and the bridge's arms. Its run of 2026-12-23
(09:03, 18 minutes) met the residual and done limits in every one of the 5000 draws, with residuals from -0.33 to
+0.30 mV, no cal_err, and an INL of at most 0.090 % over +-15,000 microstrain (model figures). The Real-number
model note gives the equations and where each parameter comes from, and the generated Calibration sweep record
gives the sweep's figures. `make model` runs the model bench at tt; `make cal-sweep` stays out of CI.

## Use

Two commands, from a clone on a machine with the kit and tools below:

```
make          # the whole macro at tt: calibration, then the 1 kHz tone
make test     # the project's own measurement tests, the core's layout, signoff run on every configuration
```

`make` prints the final code, the done time, the residual offset, the supply current, the gain and the THD.
`make test` is what `.ci/run` calls. It draws the core (`make gds`), runs `signoff run` on
`signoff/gg_dda.toml` (the drawn core: DRC, LVS, extraction and its own row) and on `signoff/gimgauge.toml`
(the macro, on the extracted core), and prints `signoff/pending`.

`make layout` writes the core's GDS to `build/layout/` and redraws its picture, `doc/gg_dda_layout.png`.
`make crossings` runs each block's shortest bench once at the crossings of the specification's supply,
temperature and process ranges that no locked corner holds (slow transistors with low passives, fast and cold,
slow at 1.3 V) and writes `crossings/table.md`. It takes about ten minutes and stays out of CI.

`make logic` runs the calibration logic's self-checking bench around the real-number model and its reset test
in Icarus. `make flow` takes the logic through the stock OpenROAD flow on sky130hd into `build/flow` in about
a minute and a quarter. Both are benches of `signoff/gimgauge.toml` too; the note "Calibration logic: bench,
reset test and flow" gives their checks and figures.

## Tools

The project needs the machine's ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog,
tclsh, GNU make, Magic, netgen, KLayout (the layout picture uses its Python module, `$PYTHON_EXE`) and the
sky130A kit under `PDK_ROOT`. It also needs `signoff`, the sign-off command of this
project's machines, which runs the benches of `signoff/gimgauge.toml` at every corner and holds each figure to
the specification's limits, and for the drawn core also runs DRC, LVS and extraction. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, a clean run of the
macro ends `SIGNOFF OPEN`.

The logic's flow needs Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (`/opt/orfs/flow`),
and the hd standard cells' Liberty in the kit.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | hand-written SPICE of each analog block |
| `layout/` | the core's layout script and its picture's generator |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks, one per bench, and the harness they share |
| `scripts/` | the tone bench's gain and THD from its waveform, the noise bench's split by device group |
| `signoff/` | the macro's and the drawn core's configurations, the specification's locked limits and the pending list |
| `flow/` | the calibration logic's OpenROAD flow configuration, constraints and run script |
| `crossings/` | the configuration of the crossings, the script behind `make crossings` and its last table |
| `tests/` | tests of the project's own measurements; their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | design review, review figures, design failures |
| `model/` | the real-number model of the macro; its benches and block-run decks are in `benches/model/` |
| `sweep/` | the configuration of the calibration sweep's block runs |

## Datasheet

The datasheet in `doc/` is generated by `make datasheet` (`scripts/datasheet.tcl`, with its prose in
`scripts/datasheet_template.md`) from the last whole `signoff run` of both configurations, which leave their
figures in `build/signoff/`, and from the results of `make cal-sweep`. It stops on any input that is missing
or garbled. `make plots` runs the cal, ac and noise benches at tt with the extracted core and draws the
datasheet's curves into `doc/` with gnuplot, which the machine image lacks: install Debian's `gnuplot-nox`
first (`apt-get install gnuplot-nox`, terminal pngcairo). It also draws the model's residual histogram from
`make cal-sweep`'s `doc/cal_sweep_histogram.txt`, and fails while that file is missing; `make plots
HISTOGRAM=` draws the other curves alone. Neither target runs in CI.
