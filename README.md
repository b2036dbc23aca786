# gimgauge

gimgauge is a 1.2 V strain-gauge instrumentation amplifier macro for SKY130 (sky130A) with a gain of 30 V/V.
At power-up it cancels its own offset and its Wheatstone bridge's imbalance together: a successive-approximation
search moves a ratiometric 7-bit DAC on the V-- input of a differential difference amplifier (DDA) until the
output crosses a mid-supply tap. It is meant for an energy-harvested wireless strain sensor and draws about
28 uA at 1.2 V and under 40 uA at every corner, and about a nanoampere in standby (EN low). All five analog
blocks are drawn, and the analog macro is a 747.5 x 447.7 um block with its LEF.

```
 bridge 4 x 1 kOhm, vexc 0.3 V        +-------------------------- gg_dda --------------------------+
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

 model/gg_macro.sv: the same macro as real numbers (gain, offset, noise, one pole, DAC, comparator) with
                    rtl/gg_cal.sv inside, parameters from each corner's block runs: the SoC's behavioural view
 flow/:             rtl/gg_cal.sv through the stock OpenROAD flow on sky130hd (slow and fast corners)
```

The closed-loop output is `OUT = (gm_s/gm_f) (V(INP) - V(INN) + V(REF) - Vos) / beta`. The two input pairs are
identical devices on identical tails, so the gain is the feedback string's ratio. REF and MID are both taps of
VDD, so the trimmed output sits at VDD/2 for the supply present during calibration. OUT's load is the next
chip's 20 pF sampling capacitor, which must not switch onto OUT until `done` rises: a sample during the
search can flip a decision.

## Blocks

Every analog block is drawn by a short Magic script beside its schematic and signed off on its own
(`signoff/gg_NAME.toml`: DRC, LVS, its C-only extraction and one row of its own); the macro's benches simulate
those extractions.

| block | schematic, layout | ports |
|---|---|---|
| bias | `cells/gg_bias.spice`, `layout/gg_bias.tcl` | VDD VSS EN VBP |
| amplifier | `cells/gg_dda.spice`, `layout/gg_dda.tcl` | VDD VSS INP INN FB REF OUT VBP |
| feedback string and gain trim | `cells/gg_fbstring.spice`, `layout/gg_fbstring.tcl` | VDD VSS OUT FB GT0 GT1 GT2 |
| offset DAC and mid-supply tap | `cells/gg_dac.spice`, `layout/gg_dac.tcl` | VDD VSS EN D0 .. D6 REF MID |
| comparator | `cells/gg_comp.spice`, `layout/gg_comp.tcl` | VDD VSS CLK INP INN Q |
| analog macro | `cells/gg_analog.spice`, `layout/gg_analog.tcl`, LEF in `build/lef/` | VDD VSS EN INP INN OUT GT0 GT1 GT2 D0 .. D6 CMP_CLK CMP_Q |
| calibration logic | `rtl/gg_cal.sv`, `flow/` | clk rst_n en cmp_q, code[6:0] cmp_clk done cal_err |
| real-number model of the macro | `model/gg_macro.sv` | vdd inp inn (real) gt[2:0] clk rst_n en, out idd (real) done cal_err |

The calibration runs on reset: eight clock cycles of settling, then two cycles a bit from bit 6 down to bit 0,
and `done` rises 24 cycles after `rst_n`. `cal_err` is high when the search ended at code 127 with the
crossing above the DAC's range, or at code 0, where the crossing may also lie between codes 0 and 1. The
gain-trim pins are static; tap 4 (GT = 100) is the nominal gain of 30.

EN is a static pin, high for on. EN low is standby: the bias is pulled off (VBP to VDD) with its start-up's
leakers cut and its start-up node held low, the DAC's string is opened at its VDD end so that REF and MID rest
at VSS, the output stage loses its load current and OUT rests at VSS through the feedback string, and the
logic is held in reset, which holds the comparator's clock low and its latch in reset. EN rising is a
power-up: the bias starts from its zero state, and the logic calibrates as after a reset, `done` rising 24
cycles after EN.

## Results

The datasheet (`doc/datasheet.md`) has every figure as min, typical and max over the five corners, each marked
with the netlist signoff simulated, with the area, the offset before trim, the residual against supply, the
drift, the gain taps, the modes, the supply rejection and the model's sweep. Its headline figures, from the
clean-clone `.ci/run` of 2026-12-24 started at 18:44 UTC (commit a891b44, its `signoff run` of each
configuration) and the `make cal-sweep` of 2026-12-23 12:11 (model; run before the bias's current was lowered
and not run again since), are below. "All corners" means tt (1.2 V, 27 C), ss_cold (1.1 V, 0 C), ss_hot (1.1 V, 70 C), ff_hot
(1.3 V, 70 C) and ff_hot_1v1 (ff, 1.1 V, 70 C, passives high). The whole macro runs on transistors with all five
analog blocks from their C-only extractions and the logic in ngspice's d_cosim; the kit's logic buffers that
drive the pins in the benches come from the kit's SPICE.

| figure | limit | result | from |
|---|---|---|---|
| residual input offset after calibration, 2 draws a corner | within +-0.75 mV | -0.101 to +0.226 mV | extracted blocks |
| the same on the whole macro's own extraction (wires between the blocks included), tt | within +-0.75 mV | +0.099 mV | extracted macro |
| residual offset over 1000 draws a corner of amplifier, comparator and bridge | within +-0.75 mV | 100 % of 5000 draws; largest 0.33 mV | model (2026-12-23) |
| residual offset after calibrating at 1.2 V, supply then at 1.1 V and 1.3 V (project) | within +-0.75 mV | -0.184 to +0.156 mV | extracted blocks |
| residual offset after calibrating at 27 C, read at 0 C and 70 C (project) | within +-0.75 mV | -0.123 to +0.173 mV | extracted blocks |
| done after the supply crosses 1.1 V | <= 1.5 ms | 0.816 to 0.831 ms | extracted blocks |
| supply current after calibration at tt, bridge excluded | <= 40 uA | 28.2 to 28.3 uA | extracted blocks |
| the same at every corner (project) | <= 40 uA | 22.5 to 37.0 uA | extracted blocks |
| standby current, EN low, tt (ff_hot reported) | <= 0.1 uA | 0.0012 uA (0.054 uA) | extracted blocks |
| done after EN rises, after EN low in mid-search, and the residual then (project) | <= 1.5 ms, within +-0.75 mV | 0.715 ms; -0.123 to +0.099 mV | extracted blocks |
| gain at 1 kHz, tap 4 | 29.4 to 30.6 at tt, 28.8 to 31.2 all corners | 29.80 at tt, 29.59 to 29.90 | extracted blocks |
| gain taps 0 to 7 (project) | steps 0.38 to 1.14 % | 28.81 to 30.59 V/V, steps 0.692 to 0.743 % | extracted blocks |
| THD, 18 mV peak-to-peak at 1 kHz | <= 1 % | 0.132 to 0.208 % | extracted blocks |
| nonlinearity over +-15,000 microstrain after calibration | | <= 0.090 % of full scale | model (2026-12-23) |
| phase margin and bandwidth into 20 pF | >= 55 deg, >= 20 kHz | 84.0 to 86.5 deg, 23.8 to 43.3 kHz | extracted blocks |
| input noise at 1 kHz | <= 80 nV/rtHz | 52.9 to 60.3 nV/rtHz | extracted blocks |
| CMRR at 50 Hz at the calibrated code, worst of 10 draws at tt | >= 80 dB (stretch 95 dB) | 85.6 dB | extracted blocks |
| CMRR at full-scale strain (+-9 mV after calibration, stretch) | >= 80 dB (project) | 61.0 to 69.0 dB | extracted blocks |
| supply rejection at 50 Hz and 1 kHz, input-referred (project) | >= 60 dB | 59.97 to 64.5 dB; 56.97 to 61.0 dB | extracted blocks |
| model's final code against the transistors' | within 1 code | 0 at every corner | model and extracted blocks |
| calibration logic: bench failures, outputs unknown after reset | 0, 0 | 0, 0 | RTL around the model |
| routed logic (sky130hd): DRC violations, setup and hold slack | 0, >= 0 ns | 0, 978 ns, 0.20 ns | OpenROAD flow |
| area of the analog macro, from its LVS | | 334,670 um^2 (747.5 x 447.7 um); the five blocks 191,979 um^2 | layout |

The two CMRR stretch rows (95 dB over draws, 80 dB at full-scale strain) are missed; three attempts at
full-scale CMRR (sense-pair cascodes with their gates on VSS, cascodes bootstrapped to the inputs, twice the
second stage's gain) reached 69.0 to 85.9 dB at best, and their runs show the cause to be the sense pair's
body effect and its tail at unequal pair currents (Design failures, Full-scale CMRR). The supply-rejection
rows at 50 Hz and 1 kHz are missed at some corners (59.97 and 56.97 dB at ff_hot_1v1 against 60) and stand
open with three recorded attempts (`doc/attempts/`): the bridge's imbalance, cancelled by the ratiometric
REF, returns with the supply's tone, and the amplifier's output follows the supply a few per cent short of
VDD/2. At two crossings that `make crossings` ran outside CI before the bias's current was lowered (ff and ss
at 0 C and 1.3 V, run of 2026-12-24 06:12), Y - X reached -5.77 mV, outside the project's +-3.5 mV, while the
nominal CMRR there stayed at 97.2 dB or more. signoff runs no antenna rules on analog cells, and a GDS that
carries fill blockage is misjudged by Magic's sky130A technology, so the antenna check and the blockage stand
in the project's own steps (The drawn macro, below). The clean-clone `.ci/run` takes about 26 minutes on 8 cores
and 146.1 CPU-minutes, under the 150 allowed and over the 100 aimed at (Review figures). `signoff/pending`
lists these with their reasons and best figures. signoff prints some of the macro's rows
as "on the schematic" because the kit's logic buffers in those benches have no layout; its notes name them.
The hd Liberty's slowest corner is 1.28 V, so the flow's slack says nothing at 1.1 V; the transistor-level cal
runs at the three 1.1 V corners are the evidence there. The Review figures give the figures behind each finding
of the Design review, the noise split, the drawn blocks, the crossings and the run time of every bench.

### The drawn macro

![gg_analog layout](doc/gg_analog_layout.png)

`layout/gg_analog.tcl` places the five drawn blocks and wires them with straight routes inside a VSS ring and a
VDD ring on metal 4: the DAC across the top, turned so that REF drops into a 24 um gap beside the core; the
feedback string, flipped, with FB and VDD level with the core's; the bias above the string; the comparator
under it. FB and REF, the core's inputs, run short between VSS plates and guards; MID goes round the DAC (never
over its resistor array) and enters the comparator's INN at one edge as OUT enters INP at the other. The
comparator's VSS and VDD leave its right edge, go down its side on metal 3 and under it to the left rings, VSS
to the inner one. EN, the code, gain-trim and comparator pins are on the left edge, OUT, INP, INN and the
supplies on the lower edge; EN enters the DAC beside the D pins, and the bias's EN joins it on metal 3, left of
MID's route round the DAC. Magic writes the LEF (`build/lef/gg_analog.lef`), whose obstructions cover nwell,
li1 and metal 1 to 4 over the drawn extent and leave metal 5 to the chip. The macro is 747.5 x 447.7 um,
334,670 um^2 (gg_analog.area_um2 from signoff's LVS in the `signoff run signoff/gg_analog.toml` of the
clean-clone `.ci/run` of 2026-12-24 18:44 UTC (commit a891b44), which passed DRC, LVS, the LEF check and the calibration
on the macro's own extraction); the DAC's length, 709.5 um, sets its width. The bias grew by its power-down
devices and the macro by 3.2 um in height with it.

The DAC (`layout/gg_dac.tcl`) is 111 x 709.5 um: the resistor array, then switch levels 0 and 1 in a 21 um
column each, then levels 2 to 6 together in one 26 um column, each of their 62 switches at its node of the tree
in order, the level's bars on metal 2 in tracks over the switches and the ten gate lines beside them. MID's
twelve MIM units stand in one column over levels 0 and 1, which MID's metal 4 enters straight from the divider,
crossing no gate line (MID couples 0.014 fF to D1 in the DAC's extraction, 0.77 fF to D0, whose lines pass
under the units' VSS bottom plates).

Fill blockage is part of the release GDS, `build/release/gg_analog.gds` (`make fill`), and not of the GDS that
signoff judges: Magic's sky130A technology reads the blockage layers back as obstruction types on the metal
planes, which gave false DRC errors and lost 22 % of the core's extracted capacitance when the core carried
them (`signoff/pending`, fill_blockage). Each leaf's script lists its own blockage (`fill_block`): the core's two
rings with every matched row inside them and Cc, the string's units with the gaps between them, and the DAC's
resistor array with its dummy ring. `layout/fill.py` draws them on GDS 62/24, 105/52, 107/24, 112/4 and 117/4
(metal 1 to 5), 108,575 um^2 on each, and checks that the release equals the signed-off GDS on every other
layer. The core's cover report fails where a matched unit is not wholly under the blockage. It blocks metal
fill only, not diffusion or poly fill. `make antenna` checks the macro's antennas in Magic against the kit's
ratios, which signoff does not run on analog cells.

| block | area (um^2, from its own LVS in the same `.ci/run`) | matching drawn |
|---|---|---|
| core gg_dda | 85,623 | four identical 480/6 pair devices in one common-centroid array and n-well, tails and output-stage load in one interdigitated row above them, the 1600/4 mirror loads common-centroid in four rows below the pairs, the 1080/4 common-source device in two rows below the loads, Cc as six 29 x 29 um MIM units in one row below the NMOS ring; no matched device under MIM or metal 3/4 |
| feedback string gg_fbstring | 18,499 | the string's units in one row with dummies, taps in order, switch tree under the steps |
| offset DAC gg_dac | 78,754 | one resistor array with a dummy ring, each step one row of 16 units across the array's width, MID's divider its own group of four columns at the array's edge, MID's MIM in units |
| comparator gg_comp | 3,081 | input pair cross-coupled common-centroid with dummies, latch and reset mirror images, INP and INN routed alike |
| bias gg_bias | 6,022 | the 1 : 8 pair common-centroid with the 1 in the middle, the mirror interdigitated; the power-down devices in the start-up's and leakers' rows |

### The real-number model

`model/gg_macro.sv` holds the macro as real numbers, with `rtl/gg_cal.sv` inside it. The `model` bench
measures its parameters at each corner in block runs (the DDA's offset, gain, loop gain, bandwidth, noise and
DC transfer, the DAC's ends and MID, the comparator's offset and an estimate of its noise), calibrates the model
with the cal deck's bridge and calibrates the macro on transistors. In the clean-clone run of 2026-12-24 18:44 UTC
(every block extracted, the power-down included) the final codes agreed at every corner (60, 59, 59, 60 and 59), against the
specification's one code; in the run of 2026-12-23 11:55, with only the core extracted, they had differed by one
code at tt, where the crossing lies 0.003 mV of REF from code 60. The sweep below ran on the model's parameters
of 2026-12-23, before the other blocks were drawn and before the bias's current was lowered; it has not run since. `make cal-sweep` runs the model over 1000 draws a corner of the amplifier's and the comparator's offsets
and the bridge's arms. Its run of 2026-12-23 12:11 (11.6 minutes on six processes) met the residual and done limits in every one of the 5000
draws, with residuals from -0.33 to +0.30 mV, no cal_err, and an INL of at most 0.090 % over +-15,000
microstrain (model figures). The Real-number model note gives the equations and where each parameter comes
from, and the generated Calibration sweep record gives the sweep's figures.

### The calibration logic

`benches/logic/` holds a self-checking bench of `rtl/gg_cal.sv` around the model (ten bridge imbalances
against a reference search, both end codes with cal_err, done 24 cycles after reset, one comparator strobe a
bit in the second half of its second cycle, a reset mid-search, EN low in mid-search and the calibration after
it) and a reset test in Icarus that counts outputs
still unknown after reset. `flow/` takes the logic through the stock OpenROAD flow on sky130hd at 32.768 kHz
with a 5 % derate at the slow (1.28 V, -40 C) and fast (1.95 V, -40 C) Liberty corners. In the clean-clone run
of 2026-12-24 18:44 UTC the bench found 0 failures and 0 unknown outputs, and the routed block had no
DRC violation, 978 ns of setup slack and 0.20 ns of hold slack. The note Calibration logic: bench, reset test
and flow gives their checks.

## Use

Two commands, from a clone on a machine with the kit and tools below:

```
make          # the whole macro at tt: calibration, then the 1 kHz tone
make test     # the project's own measurement tests, the layouts, signoff run on every configuration
```

`make` prints the final code, the done time, the residual offset, the supply current, the gain and the THD.
`make` draws every layout first (`make layouts`, which redraws only a GDS whose script changed), since its
benches simulate the blocks' extractions. `make test`
is what `.ci/run` calls, after `make`. It draws the layouts and the release GDS (`make fill`), then runs
`signoff run` on all seven configurations, the macro's beside the blocks', which run one after another, with
`make antenna`'s check beside them, each with its log in `build/test/`: each block's (`signoff/gg_bias.toml`, `gg_comp.toml`,
`gg_dac.toml`, `gg_dda.toml`, `gg_fbstring.toml`: DRC, LVS, extraction, the block's own rows and its planted
fault, whose build redraws that block alone, `make gds CELLS=NAME`) with one core, `signoff/gg_analog.toml`
(the whole macro: DRC, LVS, its LEF and the calibration on its own extraction at tt) with one, and
`signoff/gimgauge.toml` (the macro at every corner, on the blocks' extractions) with the rest of the cores the
process may use, at least one. It prints each run's verdict, the whole log of a run that failed, and
`signoff/pending`, and fails if any run failed.

`make gds` draws every GDS into `build/layout/` whatever its age, each script's Magic log beside it, and the macro's LEF to
`build/lef/`; it fails where a script stopped before its last step, since Magic exits 0 after a Tcl error.
`make layout` also redraws the pictures `doc/gg_NAME_layout.png`. `make fill` writes the release GDS with the
leaves' fill blockage, and `make antenna` checks the macro's antennas in Magic (The drawn macro,
above).
`make crossings` runs each block's shortest bench once at the crossings of the specification's supply,
temperature and process ranges that no locked corner holds (slow transistors with low passives, fast and cold,
slow at 1.3 V) and writes `crossings/table.md`. It takes about ten minutes and stays out of CI.

`make logic` runs the calibration logic's self-checking bench around the real-number model and its reset test
in Icarus. `make flow` takes the logic through the stock OpenROAD flow on sky130hd into `build/flow` in about
a minute and a quarter. `make model` runs the model bench at tt. All three are benches of
`signoff/gimgauge.toml` too.

`make cal-sweep` runs the model over 1000 draws a corner at every corner, after the block runs that give its
parameters and the spread of the offsets (`sweep/sweep.toml`), and writes `doc/cal_sweep.md` and
`doc/cal_sweep_histogram.txt`; it takes about 18 minutes on two cores (`CAL_SWEEP_JOBS` sets more) and stays
out of CI. `make plots` redraws the datasheet's curves and `make datasheet` regenerates the datasheet (see
Datasheet below).

## Tools

The project needs the machine's ngspice 45 with XSPICE and its Icarus bridge (`ivlng.so`), Icarus Verilog,
tclsh, GNU make, Magic, netgen, KLayout (the layout picture uses its Python module, `$PYTHON_EXE`) and the
sky130A kit under `PDK_ROOT`. It also needs `signoff`, the sign-off command of this
project's machines, which runs the benches of `signoff/gimgauge.toml` at every corner and holds each figure to
the specification's limits, and for the drawn blocks and the macro also runs DRC, LVS, extraction and the LEF check. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. While items stand in `signoff/pending`, a clean run of the
macro ends `SIGNOFF OPEN`.

The logic's flow needs Yosys and OpenROAD with the OpenROAD flow scripts under `FLOW_HOME` (`/opt/orfs/flow`),
and the hd standard cells' Liberty in the kit.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | hand-written SPICE of each analog block |
| `layout/` | each block's layout script, the macro's, and the pictures' generator |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks, one per bench, and the harness they share; `benches/model/` the model bench's block-run decks and the model's calibration and sweep benches; `benches/logic/` the logic bench and reset test |
| `scripts/` | the tone bench's gain and THD from its waveform, the noise bench's split by device group, the model bench and the sweep, the flow's figures, the datasheet's generator and its plots |
| `signoff/` | the macro's configuration (`gimgauge.toml`), each drawn block's, the drawn macro's (`gg_analog.toml`), the specification's locked limits and the pending list |
| `flow/` | the calibration logic's OpenROAD flow configuration, constraints and run script |
| `crossings/` | the configuration of the crossings, the script behind `make crossings` and its last table |
| `tests/` | tests of the project's own measurements; their inputs in `tests/cases/`; planted faults in `tests/faults/` |
| `doc/` | datasheet and its curves, design review, review figures, design failures, the model's and the logic's notes, the calibration sweep's record |
| `model/` | the real-number model of the macro; its benches and block-run decks are in `benches/model/` |
| `sweep/` | the configuration of the calibration sweep's block runs |

## Datasheet

The datasheet in `doc/` is generated by `make datasheet` (`scripts/datasheet.tcl`, with its prose in
`scripts/datasheet_template.md`) from the last whole `signoff run` of both configurations, which leave their
figures in `build/signoff/`, and from the results of `make cal-sweep`. It stops on any input that is missing
or garbled. `make plots` runs the cal, ac and noise benches at tt on every block's extraction and draws the
datasheet's curves into `doc/` with gnuplot, which the machine image lacks: install Debian's `gnuplot-nox`
first (`apt-get install gnuplot-nox`, terminal pngcairo). It also draws the model's residual histogram from
`make cal-sweep`'s `doc/cal_sweep_histogram.txt`, and fails while that file is missing; `make plots
HISTOGRAM=` draws the other curves alone. Neither target runs in CI.
